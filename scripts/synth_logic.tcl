# ============================================================================
# synth_logic.tcl
# Synthesis of maelin_logic onto sg13g2_stdcell
# ============================================================================

yosys -import

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set kit     [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set cells   [file join $kit spice sg13g2_stdcell.spice]
set source  [file join $root rtl maelin_logic.sv]
set build   [file join $root build logic]
set top     maelin_logic
set period  2500

file mkdir $build

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

if {[catch {read_slang $source}]} {
    puts "read_slang failed, reading with read_verilog -sv"
    design -reset
    read_verilog -sv $source
}
read_liberty -lib $liberty
hierarchy -check -top $top
synth -top $top -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -D $period
opt_clean

# Constants and aliases
setundef -zero
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

tee -o [file join $build $top.stat] stat -liberty $liberty
write_verilog -noattr [file join $build ${top}_gates.v]
write_blif -impltf [file join $build $top.blif]

# ----------------------------------------------------------------------------
# SPICE netlist
# ----------------------------------------------------------------------------
#
# The netlist is written from the BLIF here rather than by write_spice, which
# takes pin order from the Liberty file and leaves VDD and VSS unconnected.

# Pin order of every kit cell
set pin_order [dict create]
set handle [open $cells r]
foreach line [split [read $handle] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set pin_order $name [regexp -all -inline {\S+} $pins]
    }
}
close $handle

# BLIF statements, with continuation lines joined
set handle [open [file join $build $top.blif] r]
set text [string map [list "\\\n" " "] [read $handle]]
close $handle

set inputs    {}
set outputs   {}
set instances {}
foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        .inputs  { lappend inputs  {*}[lrange $words 1 end] }
        .outputs { lappend outputs {*}[lrange $words 1 end] }
        .subckt  { lappend instances [lrange $words 1 end] }
        .names - .latch - .gate {
            error "unexpected BLIF statement: $line"
        }
    }
}

# Subcircuit ports, scalar and in a fixed order
set header_ports {CLK RST_N}
foreach {bus width} {D 10 T 31 B 5} {
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend header_ports $bus$bit
    }
}

# Net names: port bits lose their brackets (D[3] becomes D3), named wires
# keep their names (code[3] becomes code_3), other nets are numbered
set net_names [dict create]
foreach port [concat $inputs $outputs] {
    set name [string map {[ "" ] ""} $port]
    if {$name ni $header_ports} {
        error "port $port is not among the subcircuit ports"
    }
    dict set net_names $port $name
}
if {[dict size $net_names] != [llength $header_ports]} {
    error "the design has [dict size $net_names] port bits, expected [llength $header_ports]"
}
lappend header_ports VDDD VSS

set net_count 0
proc net_name {net} {
    global net_names net_count
    if {![dict exists $net_names $net]} {
        if {[regexp {^[A-Za-z]\w*(\[\d+\])?$} $net]} {
            set name [string map {[ _ ] ""} $net]
        } else {
            set name "n[incr net_count]"
        }
        if {$name in [dict values $net_names]} {
            error "net name $name is used twice"
        }
        dict set net_names $net $name
    }
    return [dict get $net_names $net]
}

# Kit output pins that may be left open
set open_outputs {Q_N Q X Y Z GCLK L_HI L_LO}

set lines {}
set instance_count 0
set open_count 0
foreach instance $instances {
    set cell [lindex $instance 0]
    if {![dict exists $pin_order $cell]} {
        error "cell $cell is not in $cells"
    }
    set connections [dict create]
    foreach pair [lrange $instance 1 end] {
        regexp {^([^=]+)=(.*)$} $pair -> pin net
        if {$pin ni [dict get $pin_order $cell]} {
            error "$cell has no pin $pin in $cells"
        }
        dict set connections $pin [net_name $net]
    }
    set nodes {}
    foreach pin [dict get $pin_order $cell] {
        if {[dict exists $connections $pin]} {
            lappend nodes [dict get $connections $pin]
        } elseif {$pin eq "VDD"} {
            lappend nodes VDDD
        } elseif {$pin eq "VSS"} {
            lappend nodes VSS
        } elseif {$pin in $open_outputs} {
            lappend nodes "open[incr open_count]"
        } else {
            error "input $pin of $cell would float"
        }
    }
    lappend lines "X[incr instance_count] [join $nodes] $cell"
}

set yosys_version [lindex [exec yosys -V] 1]
set handle [open [file join $build $top.spice] w]
puts $handle "* Generated by Yosys $yosys_version with scripts/synth_logic.tcl from rtl/maelin_logic.sv, do not edit"
puts $handle "* Typical Liberty corner [file tail $liberty], $instance_count cells"
puts $handle ""
set header ".subckt maelin_logic_gates"
foreach port $header_ports {
    if {[string length "$header $port"] > 100} {
        puts $handle $header
        set header "+"
    }
    append header " $port"
}
puts $handle $header
foreach line $lines {
    puts $handle $line
}
puts $handle ".ends maelin_logic_gates"
close $handle
