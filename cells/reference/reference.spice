* reference: all-MOS subthreshold voltage reference on vin_low
* Written by python -m cuecells.netlist reference from cells/reference/sizes.toml; do not edit.
* K = 3, K' = 0.25
.subckt reference vin_low vref pbias nbias vss
* CTAT pair with its cascode
xmct1 vin_low a dc vss sg13_lv_nmos w=33.32u l=1u ng=4
xmct2 vin_low a dc vss sg13_lv_nmos w=33.32u l=1u ng=4
xmct3 vin_low a dc vss sg13_lv_nmos w=33.32u l=1u ng=4
xmct4 vin_low a dc vss sg13_lv_nmos w=33.32u l=1u ng=4
xmc1 dc a a vss sg13_lv_nmos w=0.5u l=3u
xmc2 dc a a vss sg13_lv_nmos w=0.5u l=3u
xmc3 dc a a vss sg13_lv_nmos w=0.5u l=3u
xmc4 dc a a vss sg13_lv_nmos w=0.5u l=3u
xmh1 a a vss vss sg13_hv_nmos w=0.3u l=0.45u
xmh2 a a vss vss sg13_hv_nmos w=0.3u l=0.45u
xmh3 a a vss vss sg13_hv_nmos w=0.3u l=0.45u
xmh4 a a vss vss sg13_hv_nmos w=0.3u l=0.45u
* PTAT pair
xmf1 vin_low a vref vss sg13_lv_nmos w=0.5u l=64u
xmf2 vin_low a vref vss sg13_lv_nmos w=0.5u l=64u
xmf3 vin_low a vref vss sg13_lv_nmos w=0.5u l=64u
xmf4 vin_low a vref vss sg13_lv_nmos w=0.5u l=64u
xmf5 vin_low a vref vss sg13_lv_nmos w=0.5u l=64u
xmf6 vin_low a vref vss sg13_lv_nmos w=0.5u l=64u
xmr1 vref vref vss vss sg13_lv_nmos w=0.5u l=64u
xmr2 vref vref vss vss sg13_lv_nmos w=0.5u l=64u
* averaging capacitors
xma1 vref a vref vss sg13_lv_nmos w=4u l=4u
xma2 vss vref vss vss sg13_lv_nmos w=4u l=3u
* bias source
xmb1 pbias pbias vin_low vin_low sg13_lv_pmos w=1u l=4u
xmb2 nbias pbias vin_low vin_low sg13_lv_pmos w=1u l=4u
xmb3 nbias nbias vss vss sg13_lv_nmos w=0.5u l=8u
xmb4 pbias nbias nr vss sg13_lv_nmos w=2u l=8u
xmb5 nr vref vss vss sg13_lv_nmos w=0.5u l=64u
xms1 vin_low pbias nbias vss sg13_hv_nmos w=0.3u l=4u
.ends reference
