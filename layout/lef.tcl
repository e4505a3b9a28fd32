set cell $env(CELL)
array set ports {
    tgate {in out g gb vdd vss}
    inv33 {a y vdd vss}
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
