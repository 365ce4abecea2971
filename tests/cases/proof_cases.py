"""Writes the proof's test tables, tests/cases/proof_*.csv, each a loop's table or a set of deck rows in the
columns of doc/tune.csv:

    python3 tests/cases/proof_cases.py

The grid is pass_l 0.15, 0.25, 0.35, 0.45 by inv_wp 0.55, 0.63 (candidates 1 to 8, inv_wp the faster). The
loop chose t6 (pass_l 0.35, inv_wp 0.63): its neighbours are t4 and t8 along pass_l and t5 along inv_wp, and t4
is tied with it and loses on leakage. Delays are set so that each row's spread over mean follows from them: at
tt a mean of 250 ps from 225 ps, at ss 430 ps from 400 ps.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
COLUMNS = ("cell,candidate,variant,sizes,load,stage,status,sites,area_um2,tt_fastest_ps,tt_fastest_edge,tt_slowest_ps,"
           "tt_slowest_edge,tt_spread_ps,tt_mean_ps,tt_spread_over_mean,ss_fastest_ps,ss_fastest_edge,ss_slowest_ps,"
           "ss_slowest_edge,ss_spread_ps,ss_mean_ps,ss_spread_over_mean,leakage_pw,misses,rank,message")
LENGTHS = (0.15, 0.25, 0.35, 0.45)
WIDTHS = (0.55, 0.63)
SITE_AREA = 0.46 * 2.72


def sizes(index):
    return f"pass_l={LENGTHS[(index - 1) // 2]:g} inv_wp={WIDTHS[(index - 1) % 2]:g}"


def corner(ratio, mean, fastest):
    slowest = round(fastest + mean * ratio, 1)
    return (f"{fastest:.1f},A0 rise to Y fall (A1=0 S=0 S_N=1),{slowest:.1f},S fall to Y rise (A0=0 A1=1),"
            f"{slowest - fastest:.1f},{mean:.1f},{(slowest - fastest) / mean:.4f}")


def measured(index, tt, ss, leakage, sites=7):
    return (f"bowl_ptm_1,{index},bowl_ptm_1_t{index},{sizes(index)},self,simulate,ok,{sites},{sites * SITE_AREA:.4f},"
            f"{corner(tt, 250.0, 225.0)},{corner(ss, 430.0, 400.0)},{leakage:.3f},,,")


def unbuilt(index, status, message):
    fields = ["bowl_ptm_1", str(index), f"bowl_ptm_1_t{index}", sizes(index), "", "draw", status, "", ""]
    return ",".join(fields + [""] * 17 + [message])


NO_ROUTE = "7 to 13 sites: routing: net m: clashes after 100 rounds"
NO_ORDER = "7 to 13 sites: the order search: no order of its devices fits"

# the loop's table: t6 chosen, t4 tied and leakier, t8 ahead at tt only and t5 at ss only
LOOP = {1: measured(1, 0.60, 0.60, 3.0), 2: measured(2, 0.60, 0.60, 3.0), 3: measured(3, 0.60, 0.60, 3.0),
        4: measured(4, 0.40, 0.499, 3.05), 5: measured(5, 0.55, 0.30, 3.0), 6: measured(6, 0.45, 0.50, 3.0),
        7: measured(7, 0.60, 0.60, 3.0), 8: measured(8, 0.30, 0.55, 3.0)}
# the decks' rows that agree with it
DECKS = {index: LOOP[index] for index in (6, 4, 8, 5)}

CASES = {
    "proof_table.csv": ("the loop's table: t6 chosen; t4 tied with it and leakier; t8 ahead of it at tt only, "
                        "t5 at ss only", LOOP),
    "proof_decks_agree.csv": ("the decks agree with proof_table.csv on every point", DECKS),
    "proof_decks_1_9.csv": ("the decks give t6 a spread over mean 1.9 % over the table's at tt and a leakage 1.9 % "
                            "under it", DECKS | {6: measured(6, 0.45 * 1.019, 0.50, 3.0 * 0.981)}),
    "proof_decks_2_1.csv": ("the decks give t6 a spread over mean 2.1 % over the table's at tt",
                            DECKS | {6: measured(6, 0.45 * 1.021, 0.50, 3.0)}),
    "proof_decks_leakage_2_1.csv": ("the decks give t6 a leakage 2.1 % under the table's",
                                    DECKS | {6: measured(6, 0.45, 0.50, 3.0 * 0.979)}),
    "proof_decks_ahead_1_9.csv": ("the decks put t4 1.9 % ahead of t6 in greatest spread over mean; t4 still leaks "
                                  "more, so t6 wins the tie", DECKS | {4: measured(4, 0.40, 0.50 / 1.019, 3.05)}),
    "proof_decks_ahead_2_1.csv": ("the decks put t4 2.1 % ahead of t6 in greatest spread over mean",
                                  DECKS | {4: measured(4, 0.40, 0.50 / 1.021, 3.05)}),
    "proof_decks_sites.csv": ("the decks drew t8 at 8 sites where the table has 7",
                              DECKS | {8: measured(8, 0.30, 0.55, 3.0, sites=8)}),
    "proof_table_unbuilt.csv": ("the loop's table with t4, the neighbour below t6 along pass_l, unrouted",
                                LOOP | {4: unbuilt(4, "no route", NO_ROUTE)}),
    "proof_decks_unbuilt_first.csv": ("t4 fails to route as the table records; t2, the next point along pass_l, is "
                                      "not simulated yet", DECKS | {4: unbuilt(4, "no route", NO_ROUTE)}),
    "proof_decks_unbuilt_as_recorded.csv": ("t4 fails to route as the table records, and t2 agrees",
                                            DECKS | {4: unbuilt(4, "no route", NO_ROUTE), 2: LOOP[2]}),
    "proof_decks_unbuilt_otherwise.csv": ("t4 fails in the order search, where the table records a routing failure",
                                          DECKS | {4: unbuilt(4, "no order", NO_ORDER)}),
    "proof_decks_unbuilt_built.csv": ("t4 is drawn and simulated, where the table records a routing failure",
                                      DECKS | {4: measured(4, 0.40, 0.499, 3.05)}),
}


def main():
    for name, (about, rows) in CASES.items():
        lines = [f"# generated by tests/cases/proof_cases.py: {about}", COLUMNS] + list(rows.values())
        (HERE / name).write_text("\n".join(lines) + "\n")
        print(f"wrote {HERE / name}")


if __name__ == "__main__":
    main()
