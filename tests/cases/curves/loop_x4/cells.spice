* The cells of bench loop_x4
* segrid_array, extracted by Magic
.subckt segrid_array vdd vss
.ends segrid_array
