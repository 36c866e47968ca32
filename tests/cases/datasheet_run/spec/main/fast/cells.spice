* The cells of bench main
* ota
.subckt ota a b
.ends
