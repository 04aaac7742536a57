# hu_ulc_1's pins.toml with VOUT an inout, so no output pin beside [select]
level_shifter_type = "HL_LH"

[pin.VIN]
direction = "input"
related_power_pin = "VDDL"

[pin.S1]
direction = "input"
related_power_pin = "VDDL"

[pin.S0]
direction = "input"
related_power_pin = "VDDL"

[pin.VOUT]
direction = "inout"
function = "VIN"
three_state = "!(S1 ^ S0)"
related_power_pin = "VDDL"

[select]
"00" = "block"
"10" = "up"
"01" = "down"
"11" = "block"

[mode.up]
input_supply = "VDDL"
output_supply = "VDDH"

[mode.down]
input_supply = "VDDH"
output_supply = "VDDL"

[driver.up]
high = ["UPEN"]
low = ["UPENB"]
latch_on = "UPN2"
latch_off = "UPN1"

[driver.down]
high = ["DNEN"]
latch_on = "DNN2"
latch_off = "DNN1"
