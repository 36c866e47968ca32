* The cells of bench main
* ota, extracted by the project
* ota
.subckt ota a b
.ends
* bias
.subckt bias a
.ends
