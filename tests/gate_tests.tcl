# ----------------------------------------------------------------------------
# gate_tests.tcl    known-answer cases of the gate netlist and its leakage
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools gate_netlist.tcl]
source [file join $here .. tools logic_leak.tcl]
set cases [file join $here cases gates]
# the kit's own cell SPICE, read where it lies
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set, so the kit's cell SPICE cannot be read"
}
set cells [gates::cells [gates::slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]]
set stacks [gates::cells [gates::slurp [file join $cases stacks.spice]]]

# case readers
proc text {name} {
    global cases
    return [gates::slurp [file join $cases $name]]
}

proc netlist {name} {
    return [gates::verilog [text $name]]
}

proc written {verilog spef} {
    global cells
    return [split [gates::write [netlist $verilog] [gates::spef [text $spef]] $cells] \n]
}

proc pins {instance} {
    lassign $instance cell name map
    set words [list $cell $name]
    foreach {pin net} $map {
        lappend words $pin=$net
    }
    return [join $words " "]
}

proc devices {library cell} {
    return [lindex [dict get $library $cell] 1]
}

proc solved {library cell known} {
    return [leak::solve $cell [devices $library $cell] [dict merge {VDD 1 VSS 0} $known]]
}

proc paths {library cell known} {
    return [leak::paths $cell [devices $library $cell] [solved $library $cell $known]]
}

proc stacked {paths} {
    return [lmap path $paths { if {[llength $path] < 2} continue; set path }]
}

# levels and paths as text
proc levels {solution} {
    return [join [lmap {name level} [lsort -stride 2 $solution] { string cat $name=$level }] " "]
}

proc render {path} {
    set rows {}
    foreach row $path {
        lappend rows [join [lmap value $row {
            if {[string is double -strict $value]} { format %.6g $value } else { set value }
        }] " "]
    }
    return [join $rows " | "]
}

# ---------------------------------------------------------------- routed netlist
test gates-ports "ports keep the module's order and a bus its range" -body {
    dict get [netlist three_cells.v] ports
} -result {{input code 1 0} {input clear {} {}} {input hold {} {}} {output ready {} {}}}

test gates-instances "escaped names are read bare and every pin keeps its net" -body {
    set instances [dict get [netlist three_cells.v] instances]
    list [llength $instances] {*}[lmap instance $instances { pins $instance }]
} -result {3 {sg13g2_nand2_1 _102_ B=code[0] A=code[1] Y=held[0]} {sg13g2_dfrbpq_1 name[0]$x RESET_B=clear D=held[0] Q=ready CLK=hold} {sg13g2_inv_1 clkload0 A=hold}}

test gates-spef "a net's total comes back in farads under its bare name" -body {
    set caps [gates::spef [text three_cells.spef.txt]]
    list [lsort [dict keys $caps]] [format %.6g [dict get $caps held\[0\]]]
} -result {{clear {code[0]} {code[1]} {held[0]} hold ready} 1.42127e-15}

# ---------------------------------------------------------------- subcircuit
test gates-header "the ports run in module order, buses high bit first, then the supplies" -body {
    lindex [written three_cells.v three_cells.spef.txt] 0
} -result {.subckt zarect_search_gates code1 code0 clear hold ready vstore vss}

test gates-cells "each cell takes its nodes in the kit's pin order on vstore and vss" -body {
    lsearch -all -inline -regexp [written three_cells.v three_cells.spef.txt] {^X}
} -result {{X_102_ held_0_ code1 code0 vstore vss sg13g2_nand2_1} {Xname_0__x ready hold held_0_ clear vstore vss sg13g2_dfrbpq_1} {Xclkload0 clkload0_Y_open hold vstore vss sg13g2_inv_1}}

test gates-wiring "each net gets one capacitor to vss in femtofarads" -body {
    lsearch -all -inline -regexp [written three_cells.v three_cells.spef.txt] {^Cw}
} -result {{Cw1 clear vss 2.318f} {Cw2 code0 vss 0.8744f} {Cw3 code1 vss 1.055f} {Cw4 held_0_ vss 1.421f} {Cw5 hold vss 3.762f} {Cw6 ready vss 0.6184f}}

test gates-ends "the subcircuit is closed" -body {
    lindex [written three_cells.v three_cells.spef.txt] end
} -result {.ends zarect_search_gates}

# ---------------------------------------------------------------- bad input
test gates-no-module "cells with no module around them fail" -body {
    netlist nomodule.v
} -returnCodes error -result "no module in the netlist"

test gates-unparsed "two ports in one declaration fail" -body {
    netlist unparsed.v
} -returnCodes error -result "unparsed statement: input clear, hold"

test gates-input-empty "an input written as an empty connection fails" -body {
    written input_empty.v three_cells.spef.txt
} -returnCodes error -match glob -result "input B of _102_ (*) is not connected"

test gates-input-missing "an input left out of the instance fails" -body {
    written input_missing.v three_cells.spef.txt
} -returnCodes error -result "input B of _102_ (sg13g2_nand2_1) is not connected"

test gates-missing-cell "a cell the cell SPICE does not hold fails" -body {
    written missing_cell.v three_cells.spef.txt
} -returnCodes error -result "cell sg13g2_buf_99 is not in the kit's cell SPICE"

test gates-no-cap "a net the SPEF leaves out fails" -body {
    written three_cells.v nocap.spef.txt
} -returnCodes error -result "net hold has no capacitance in the SPEF"

test gates-no-unit "a SPEF with no capacitance unit fails" -body {
    gates::spef [text nounit.spef.txt]
} -returnCodes error -result "the SPEF has no C_UNIT"

test gates-bad-index "a net index outside the name map fails" -body {
    gates::spef [text badindex.spef.txt]
} -returnCodes error -result "SPEF net *12 is not in the name map"

test gates-clash "two nets that read alike in SPICE fail" -body {
    written clash.v three_cells.spef.txt
} -returnCodes error -result "nets held\[0\] and held_0_ both become node held_0_"

# ---------------------------------------------------------------- switch level
test leak-inverter-low "an inverter with A low drives Y high" -body {
    levels [solved $cells sg13g2_inv_1 {A 0}]
} -result {A=0 VDD=1 VSS=0 Y=1}

test leak-inverter-high "an inverter with A high drives Y low" -body {
    levels [solved $cells sg13g2_inv_1 {A 1}]
} -result {A=1 VDD=1 VSS=0 Y=0}

test leak-nand-floating "a nand with both inputs low leaves its stack's middle floating" -body {
    set solution [solved $cells sg13g2_nand2_1 {A 0 B 0}]
    list [dict exists $solution net1] [levels $solution]
} -result {0 {A=0 B=0 VDD=1 VSS=0 Y=1}}

# With the clock high the master latch holds and the slave follows it, so Q
# fixes every stored node. D only sets the input stage, and must be given.
test leak-flop-high "a flop with the clock high and Q high has one state" -body {
    levels [solved $cells sg13g2_dfrbpq_1 {CLK 1 RESET_B 1 D 0 Q 1}]
} -result {CLK=1 D=0 Db=1 Q=1 RESET_B=1 VDD=1 VSS=0 clkneg=0 clkpos=1 net1=0 net10=0 net11=0 net2=0 net3=1 net4=1 net5=1 net6=0 net7=0 net8=0 net9=0}

test leak-flop-low "a flop with the clock high and Q low has the other state" -body {
    levels [solved $cells sg13g2_dfrbpq_1 {CLK 1 RESET_B 1 D 0 Q 0}]
} -result {CLK=1 D=0 Db=1 Q=0 RESET_B=1 VDD=1 VSS=0 clkneg=0 clkpos=1 net1=1 net10=0 net11=0 net12=0 net2=1 net4=0 net5=0 net6=1 net7=1 net8=0 net9=1}

test leak-flop-no-input "a flop input with no level leaves no consistent state" -body {
    solved $cells sg13g2_dfrbpq_1 {CLK 1 RESET_B 1 Q 1}
} -returnCodes error -result "sg13g2_dfrbpq_1 has 0 consistent states"

test leak-tiehi "a tie cell settles high with no pin known" -body {
    levels [solved $cells sg13g2_tiehi {}]
} -result {L_HI=1 VDD=1 VSS=0 net1=0 net2=1 net3=0}

test leak-fight "a pin level the cell cannot hold fails" -body {
    solved $cells sg13g2_inv_1 {A 0 Y 0}
} -returnCodes error -match glob -result "node * is driven both high and low"

# ---------------------------------------------------------------- leak paths
# The on pMOS of a gate held low leaks only through its gate, with both
# ends high, and is a path of its own.
test leak-path-inverter "an inverter with A low leaks across the rails only through its nMOS" -body {
    lmap path [paths $cells sg13g2_inv_1 {A 0}] { render $path }
} -result {{n 1.3e-07 0 H L 7.4e-07 1 2.516e-13 2.16e-06} {p 1.3e-07 0 H H 1.12e-06 1 3.808e-13 2.92e-06}}

test leak-path-nand "a nand with both inputs low leaks through a stack of two" -body {
    lmap path [paths $cells sg13g2_nand2_1 {A 0 B 0}] { render $path }
} -result {{p 1.3e-07 0 H H 1.12e-06 1 3.808e-13 2.92e-06} {p 1.3e-07 0 H H 1.12e-06 1 3.808e-13 2.92e-06} {n 1.3e-07 0 H n1 7.4e-07 1 2.516e-13 2.16e-06 | n 1.3e-07 0 L n1 7.4e-07 1 2.516e-13 2.16e-06}}

test leak-path-renamed "a nand written in another order with another middle node reads alike" -body {
    set kit [lsort [paths $cells sg13g2_nand2_1 {A 0 B 0}]]
    set other [lsort [paths $stacks nand2_mid {A 0 B 0}]]
    list [expr {$kit eq $other}] [render [lindex [stacked $other] 0]]
} -result {1 {n 1.3e-07 0 H n1 7.4e-07 1 2.516e-13 2.16e-06 | n 1.3e-07 0 L n1 7.4e-07 1 2.516e-13 2.16e-06}}

test leak-canonical-names "a stack's shape does not hang on its floating node's name or order" -body {
    set stack [lrange [devices $cells sg13g2_nand2_1] 2 3]
    set one [leak::canonical $stack {XN1 {f:net1 0} XN0 {1 f:net1}} {A 0 B 0}]
    set two [leak::canonical [lreverse $stack] {XN0 {f:tail 1} XN1 {0 f:tail}} {A 0 B 0}]
    list [expr {$one eq $two}] [render $two]
} -result {1 {n 1.3e-07 0 H n1 7.4e-07 1 2.516e-13 2.16e-06 | n 1.3e-07 0 L n1 7.4e-07 1 2.516e-13 2.16e-06}}

# Each device of the three has its own width, so a numbering that swaps the
# floating nodes puts the wrong width on a place in the shape.
test leak-canonical-down "a stack of three written from the output down" -body {
    render [lindex [stacked [paths $stacks nand3_down {A 0 B 0 C 0}]] 0]
} -result {n 1.3e-07 0 H n1 7.4e-07 1 2.516e-13 2.16e-06 | n 1.3e-07 0 L n2 9.4e-07 1 3.196e-13 2.56e-06 | n 1.3e-07 0 n1 n2 8.4e-07 1 2.856e-13 2.36e-06}

test leak-canonical-up "the same stack written from vss up reads alike" -body {
    render [lindex [stacked [paths $stacks nand3_up {A 0 B 0 C 0}]] 0]
} -result {n 1.3e-07 0 H n1 7.4e-07 1 2.516e-13 2.16e-06 | n 1.3e-07 0 L n2 9.4e-07 1 3.196e-13 2.56e-06 | n 1.3e-07 0 n1 n2 8.4e-07 1 2.856e-13 2.36e-06}

# ---------------------------------------------------------------- VCD
test leak-vcd-reset "the dut's levels at the reset mark, bit by bit" -body {
    levels [dict get [leak::vcd [text states.vcd.txt] {reset_mark frozen_mark}] reset_mark]
} -result {held[0]=1 rst_n=0 step[0]=1 step[1]=0 step[2]=0}

test leak-vcd-frozen "the dut's levels at the frozen mark, bit by bit" -body {
    levels [dict get [leak::vcd [text states.vcd.txt] {reset_mark frozen_mark}] frozen_mark]
} -result {held[0]=0 rst_n=1 step[0]=0 step[1]=1 step[2]=1}

test leak-vcd-no-rise "a mark that never rises fails" -body {
    leak::vcd [text states_norise.vcd.txt] {reset_mark frozen_mark}
} -returnCodes error -result "mark frozen_mark never rises in the VCD"

test leak-vcd-twice "a mark that rises twice fails" -body {
    leak::vcd [text states_twice.vcd.txt] {reset_mark frozen_mark}
} -returnCodes error -result "mark reset_mark rises twice"

test leak-vcd-garbled "a value line that does not parse fails" -body {
    leak::vcd [text states_garbled.vcd.txt] {reset_mark frozen_mark}
} -returnCodes error -result "unparsed VCD line: b120 '"

# ---------------------------------------------------------------- writer
test leak-write-gates "a summed shape keeps its units and ties its gate by level" -body {
    set counts [dict create \
        {{n 1.3e-7 0 H L}} {{1.48e-6 2 5.032e-13 4.32e-6}} \
        {{p 1.3e-7 1 H L}} {{2.24e-6 2 7.616e-13 5.84e-6}}]
    split [leak::write zarect_search_leak_frozen $counts] \n
} -result {{.subckt zarect_search_leak_frozen vstore vss} {XM1_1 vstore vss vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.5032p as=0.5032p pd=4.32u ps=4.32u} {XM2_1 vstore vstore vss vstore sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.7616p as=0.7616p pd=5.84u ps=5.84u} {.ends zarect_search_leak_frozen}}

test leak-write-stack "a stack's floating node is named for its group" -body {
    set counts [dict create \
        {{n 1.3e-7 0 H n1} {n 1.3e-7 0 L n1}} {{1.48e-6 2 5.032e-13 4.32e-6} {1.48e-6 2 5.032e-13 4.32e-6}}]
    lrange [split [leak::write zarect_search_leak_reset $counts] \n] 1 end-1
} -result {{XM1_1 vstore vss p1_n1 vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.5032p as=0.5032p pd=4.32u ps=4.32u} {XM1_2 vss vss p1_n1 vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.5032p as=0.5032p pd=4.32u ps=4.32u}}

# ---------------------------------------------------------------- frozen state
# The code is 10110, or 22, and the trim its inverse 01001, or 9. Read in
# reverse they would give 13 and 18.
set frozen [netlist frozen.v]
set frozen_levels [dict create \
    code\[4\] 1 code\[3\] 0 code\[2\] 1 code\[1\] 1 code\[0\] 0 \
    trim\[4\] 0 trim\[3\] 1 trim\[2\] 0 trim\[1\] 0 trim\[0\] 1 \
    held\[0\] 1 idle 0 Ready_N 1 run 0]

test leak-netlist-sums "each shape is written once with its sizes summed over the cells" -body {
    lassign [leak::netlist $frozen $cells $frozen_levels] counts inside
    lrange [split [leak::write zarect_search_leak_frozen $counts] \n] 1 end-1
} -result {{XM1_1 vstore vss vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.5032p as=0.5032p pd=4.32u ps=4.32u} {XM2_1 vss vstore vss vss sg13_lv_nmos w=4.44u l=0.13u ng=6 ad=1.51p as=1.51p pd=12.96u ps=12.96u} {XM3_1 vstore vss vstore vstore sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.7616p as=0.7616p pd=5.84u ps=5.84u} {XM4_1 vstore vstore vss vstore sg13_lv_pmos w=6.72u l=0.13u ng=6 ad=2.285p as=2.285p pd=17.52u ps=17.52u}}

test leak-nodesets "nets and cell nodes start at their levels and the outputs become parameters" -body {
    lassign [leak::netlist $frozen $cells $frozen_levels] counts inside
    split [leak::nodesets $frozen $inside $frozen_levels] \n
} -result {{.nodeset v(xlogic.ready_n)={vnodeset}} {.nodeset v(xlogic.held_0_)={vnodeset}} {.nodeset v(xlogic.idle)=0} {.nodeset v(xlogic.xstop_0__x.net1)=0} {.param frozen_code=22} {.param frozen_trim=9}}

test leak-nodesets-running "a frozen state with run high fails" -body {
    leak::nodesets $frozen {} [dict replace $frozen_levels run 1]
} -returnCodes error -result "run is not low in the frozen state"

test leak-nodesets-unknown "a net with no level fails" -body {
    leak::nodesets $frozen {} [dict replace $frozen_levels idle x]
} -returnCodes error -result "net idle has no level in the frozen state"

# ---------------------------------------------------------------- names and ports
# ngspice folds node names to lower case, and the SPEF format lets a port be
# named by its index.
test gates-case-clash "two nets that differ only in case fail" -body {
    written case_clash.v case_clash.spef.txt
} -returnCodes error -match glob -result "nets * both become node *"

test gates-empty-output "an output written as .Y() is open, as one left out" -body {
    lsearch -inline -regexp [written output_empty.v three_cells.spef.txt] {^Xclkload0 }
} -result {Xclkload0 clkload0_Y_open hold vstore vss sg13g2_inv_1}

test gates-port-index "ports listed by index leave the name map as it was" -body {
    lsort [dict keys [gates::spef [text ports_index.spef.txt]]]
} -result {clear hold ready}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
