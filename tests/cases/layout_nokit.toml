# a device list whose second device names no kit device
ports = ["vdd", "vss", "out"]

[[device]]
name = "mn1"
model = "sg13_lv_nmos"
w = 1.0
l = 1.0
d = "out"
g = "out"
s = "vss"
b = "vss"

[[device]]
name = "mx1"
model = "nokit"
w = 1.0
l = 1.0
d = "out"
g = "vdd"
s = "vdd"
b = "vdd"
