# twenty PMOS units in one n-well row, long enough to need an n-tie inside a wide row
ports = ["vss", "vdd", "nk", "vg"]

[[device]]
name = "mu0"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu1"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu2"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu3"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu4"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu5"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu6"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu7"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu8"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu9"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu10"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu11"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu12"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu13"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu14"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu15"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu16"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu17"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu18"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"

[[device]]
name = "mu19"
model = "sg13_lv_pmos"
w = 2.0
l = 1.0
d = "nk"
g = "vg"
s = "vdd"
b = "vdd"
group = "units"
