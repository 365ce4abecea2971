"""Liberty text for the characterised cells, and a reader for the tables that the Verilog delays take."""

import re
from pathlib import Path

SUPPLIES = (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"), ("VPB", "nwell", None),
            ("VNB", "pwell", None))


def number(value):
    return f"{value:.10f}".rstrip("0").rstrip(".") if value else "0"


def row(values):
    return ", ".join(f"{value:.10f}" for value in values)


def table(kind, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{', f'{pad}    index_1 ("{row(slews)}");', f'{pad}    index_2 ("{row(loads)}");',
             f'{pad}    values ( \\']
    lines += [f'{pad}        "{row(line)}"' + (", \\" if index < len(values) - 1 else " \\") for index, line in enumerate(values)]
    return lines + [f"{pad}    );", f"{pad}}}"]


def header(name, corner, longest_slew):
    lines = [f'library ("{name}") {{', '    technology ("cmos");', '    delay_model : "table_lookup";',
             '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
             '    pulling_resistance_unit : "1kohm";', '    leakage_power_unit : "1nW";',
             '    capacitive_load_unit (1, "pf");', '    default_cell_leakage_power : 0;',
             '    default_input_pin_cap : 0;', '    default_output_pin_cap : 0;', '    default_inout_pin_cap : 0;',
             '    default_fanout_load : 1;', f'    default_max_transition : {number(longest_slew)};',
             f'    nom_process : 1;', f'    nom_temperature : {number(corner.temp)};', f'    nom_voltage : {number(corner.vdd)};',
             f'    operating_conditions ("{corner.liberty_name}") {{', '        process : 1;',
             f'        temperature : {number(corner.temp)};', f'        voltage : {number(corner.vdd)};', '    }',
             f'    default_operating_conditions : "{corner.liberty_name}";']
    for pin in ("input_threshold_pct", "output_threshold_pct"):
        lines += [f"    {pin}_rise : 50;", f"    {pin}_fall : 50;"]
    lines += ["    slew_lower_threshold_pct_rise : 20;", "    slew_lower_threshold_pct_fall : 20;",
              "    slew_upper_threshold_pct_rise : 80;", "    slew_upper_threshold_pct_fall : 80;",
              "    slew_derate_from_library : 1;"]
    lines += [f'    voltage_map ("{supply}", {number(corner.vdd if kind in ("primary_power", "nwell") else 0)});'
              for supply, kind, _ in SUPPLIES]
    return lines


def templates():
    """Templates name the variables; every table gives its own index values."""
    slews = loads = list(range(1, 8))
    lines = []
    for kind, name in (("lu_table_template", "bowl_delay"), ("power_lut_template", "bowl_energy")):
        lines += [f'    {kind} ("{name}") {{', '        variable_1 : "input_net_transition";' if kind == "lu_table_template"
                  else '        variable_1 : "input_transition_time";', '        variable_2 : "total_output_net_capacitance";',
                  f'        index_1 ("{row(slews)}");', f'        index_2 ("{row(loads)}");', '    }']
    return lines


def cell(result):
    """One cell's group, from a characterise.CellResult."""
    lines = [f'    cell ("{result.name}") {{', f"        area : {number(result.area)};",
             f"        cell_leakage_power : {number(sum(result.leakage.values()) / len(result.leakage) * 1e9)};"]
    for when, watts in result.leakage.items():
        if not when:
            continue
        lines += ["        leakage_power () {", f'            when : "{when}";', f"            value : {number(watts * 1e9)};",
                  "        }"]
    for supply, kind, bias in SUPPLIES:
        lines += [f'        pg_pin ("{supply}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{supply}";']
        lines += [f'            related_bias_pin : "{bias}";'] if bias else ['            physical_connection : "device_layer";']
        lines += ["        }"]
    for pin in result.inputs:
        rise, fall = result.capacitance[pin]
        lines += [f'        pin ("{pin}") {{', '            direction : "input";', f"            capacitance : {number(max(rise, fall) * 1e12)};",
                  f"            rise_capacitance : {number(rise * 1e12)};", f"            fall_capacitance : {number(fall * 1e12)};",
                  '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";', "        }"]
    for output, function in result.functions.items():
        lines += [f'        pin ("{output}") {{', '            direction : "output";', f'            function : "{function}";']
        lines += [f"            max_capacitance : {number(result.loads[-1])};"] if result.loads else []
        lines += ['            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        for arc in result.arcs:
            if arc.output != output:
                continue
            lines += ["            timing () {", f'                related_pin : "{arc.pin}";',
                      f'                timing_sense : "{arc.sense}";', '                timing_type : "combinational";']
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(kind, "bowl_delay", result.slews, result.loads, arc.tables[kind], 16)
            lines += ["            }"]
        for (pin, energy_output), energies in result.energy.items():
            if energy_output != output:
                continue
            lines += ["            internal_power () {", f'                related_pin : "{pin}";']
            for kind in ("rise_power", "fall_power"):
                lines += table(kind, "bowl_energy", result.slews, result.loads, energies[kind], 16)
            lines += ["            }"]
        lines += ["        }"]
    return lines + ["    }"]


def write(path, name, corner, results):
    lines = [f"/* {name}: generated by bowl.characterise from the netlists that signoff extract writes; do not edit */"]
    lines += header(name, corner, max(result.slews[-1] for result in results if result.slews)) + templates()
    for result in results:
        lines += cell(result)
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def delays(path, name):
    """{(related pin, output): (rise, fall)} in ns for one cell of a Liberty file written here: the values at
    the middle of each table, the slowest over the pin's timing groups."""
    text = Path(path).read_text()
    match = re.search(rf'^    cell \("{re.escape(name)}"\) \{{(.*?)^    \}}', text, re.S | re.M)
    if not match:
        raise ValueError(f"{path} has no cell {name}")
    found = {}
    for output, body in re.findall(r'^        pin \("(\w+)"\) \{(.*?)^        \}', match[1], re.S | re.M):
        for group in re.findall(r"timing \(\) \{(.*?)\n            \}", body, re.S):
            pin = re.search(r'related_pin : "(\w+)"', group)[1]
            middle = []
            for kind in ("cell_rise", "cell_fall"):
                rows = re.search(rf'{kind} \("bowl_delay"\) \{{.*?values \( \\\n(.*?)\);', group, re.S)
                if not rows:
                    raise ValueError(f"{path}: {name} {pin} to {output} has no {kind}")
                values = [[float(item) for item in line.strip().strip('\\').strip().strip(',').strip('"').split(",")]
                          for line in rows[1].strip().splitlines()]
                middle.append(values[len(values) // 2][len(values[0]) // 2])
            old = found.get((pin, output), (0.0, 0.0))
            found[pin, output] = (max(old[0], middle[0]), max(old[1], middle[1]))
    return found
