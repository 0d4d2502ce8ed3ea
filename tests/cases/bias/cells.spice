* The cells of bench bias
* segrid_array, extracted by Magic
.subckt segrid_array vdd vss
.ends segrid_array
* segrid_ota, extracted by the project
.subckt segrid_ota vdd vss
.ends segrid_ota
