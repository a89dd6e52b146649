* The cells of bench switch_stress
* bootstrap_switch
.subckt bootstrap_switch vin vout
.ends
