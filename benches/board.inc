* PAD, BOND AND CRYSTAL SHUNT
.subckt crystal_pins pin terminal
Cpad pin 0 0.4p
Lbond pin bond 1.5n
Rbond bond terminal 0.2
C0 terminal 0 3p
.ends crystal_pins

* REFERENCE AND TRIM CODE 4
.subckt chip_inputs vdd vref trim0 trim1 trim2
Vreference reference 0 0.6
Rreference reference vref 2k
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 vdd 1k
.ends chip_inputs
