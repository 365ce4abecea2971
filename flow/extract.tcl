# Extracts a routed block's GDS with its wiring's capacitance into one SPICE subcircuit, in the current
# folder. Run in Magic with the kit's magicrc, with EXTRACT_GDS, EXTRACT_TOP and EXTRACT_VERILOG (the block's
# source netlist, for the port order) in the environment.
proc source_ports {verilog} {
    set file [open $verilog]
    set text [read $file]
    close $file
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set ports {}
    foreach {whole name} [regexp -all -inline {\m(?:input|output|inout)\s+(?:wire\s+)?([A-Za-z_]\w*)} $text] {
        lappend ports $name
    }
    if {[llength $ports] == 0} {
        error "no port in $verilog"
    }
    return $ports
}

proc extract_block {} {
    foreach name {EXTRACT_GDS EXTRACT_TOP EXTRACT_VERILOG} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set top $::env(EXTRACT_TOP)
    set ports [concat [source_ports $::env(EXTRACT_VERILOG)] VPWR VGND]
    file delete -force $top.spice $top.ext

    gds read $::env(EXTRACT_GDS)
    if {[cellname list exists $top] eq 0} {
        error "$::env(EXTRACT_GDS) holds no cell $top"
    }

    # The cells' own pin labels are dropped, because Magic would join every like-named label of the flat
    # layout into one net. Only the block's labels stay.
    load $top
    select top cell
    expand
    flatten -dotoplabels ${top}_flat
    load ${top}_flat
    cellname delete $top
    cellname rename ${top}_flat $top
    select top cell

    # ports in the source's order, then the supplies
    port makeall
    set index 0
    foreach name $ports {
        port $name index [incr index]
    }

    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $top.spice

    # Magic only warns of a port that it can't find, so the subcircuit's ports are checked here.
    set file [open $top.spice]
    set netlist [read $file]
    close $file
    regsub -all {\n\+} $netlist { } netlist
    if {![regexp -line "^\\.subckt $top (.*)\$" $netlist whole found] || [join $found] ne [join $ports]} {
        file delete $top.spice
        error "the subcircuit's ports are not {$ports}"
    }
}

crashbackups stop
drc off
if {[catch extract_block problem]} {
    puts stderr "extract.tcl: $problem"
    exit 1
}
quit -noprompt
