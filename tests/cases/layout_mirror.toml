# LV NMOS mirror, HV NMOS diode and an LV PMOS load
ports = ["vdd", "vss", "nbias", "out", "vhv", "pg"]

[[device]]
name = "mn1"
model = "sg13_lv_nmos"
w = 2.0
l = 1.0
ng = 2
d = "nbias"
g = "nbias"
s = "vss"
b = "vss"
group = "mirror"

[[device]]
name = "mn2"
model = "sg13_lv_nmos"
w = 2.0
l = 1.0
ng = 2
d = "out"
g = "nbias"
s = "vss"
b = "vss"
group = "mirror"

[[device]]
name = "mh1"
model = "sg13_hv_nmos"
w = 1.0
l = 0.5
d = "vhv"
g = "vhv"
s = "vss"
b = "vss"
group = "diode"

[[device]]
name = "mp1"
model = "sg13_lv_pmos"
w = 1.0
l = 0.5
d = "nbias"
g = "pg"
s = "vdd"
b = "vdd"
group = "load"
