set cell $env(CELL)
array set ports {
    tgate {in out g gb vdd vss}
    inv33 {a y vdd vss}
    nand2 {a b y vdd vss}
    nand3 {a b c y vdd vss}
    nor2 {a b y vdd vss}
    break_delay {a y vdd vss}
    schmitt33 {a y vdd vss}
    amux8 {in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd vss}
}
array set uses {vdd power vss ground}

gds read build/layout/$cell.gds
load $cell
select top cell

# ports in schematic order, numbered from 1
set index 0
foreach name $ports($cell) {
    findlabel $name
    port make [incr index]
    if {[info exists uses($name)]} {
        port use $uses($name)
        port class inout
    }
}

property LEFclass BLOCK
lef write build/lef/$cell.lef
quit -noprompt
