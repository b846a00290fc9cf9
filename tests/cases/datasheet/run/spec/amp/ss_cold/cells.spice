* The cells of bench amp
* tia_core, extracted by Magic
.subckt tia_core in out fb vmid ib vdd vss
.ends
