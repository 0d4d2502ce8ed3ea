* The cells of bench settle
* segrid_array, extracted by Magic
.subckt segrid_array vdd vss
.ends segrid_array
