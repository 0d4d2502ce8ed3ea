* The cells of bench loop_x16
* segrid_array, extracted by Magic
.subckt segrid_array vdd vss
.ends segrid_array
