* supply_pin: bondwire and package lead of one supply pin

.subckt supply_pin outside die
lwire outside mid 1n
rwire mid die 0.1
.ends supply_pin
