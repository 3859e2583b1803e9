# A study of three cells at three corner points: nand2 left out at one, inv at every one, a pin
# of nand3 left out at one
[[cell]]
name = "sg13g2_nand2_1"

[[cell]]
name = "sg13g2_inv_1"

[[cell]]
name = "sg13g2_nand3_1"

[[cell]]
name = "sg13g2_buf_8"
characterize = false

[[corner]]
name = "tt_1p20V_25C"

[[corner]]
name = "ss_1p08V_m40C"

[[corner]]
name = "ff_1p32V_125C"

[[exclude]]
cell = "sg13g2_nand2_1"
corner = "ss_1p08V_m55C"
error = "pin B rise with A=1: delay +3.10%"

[[exclude]]
cell = "sg13g2_inv_1"
error = "every corner point"

[[exclude]]
cell = "sg13g2_nand3_1"
pin = "C"
corner = "tt_1p20V_25C"
error = "a pin only"
