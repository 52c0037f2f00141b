* regulator: reference, amplifier, driver, stand-in divider and compensation (schematic level)
* Written by python -m cuecells.netlist regulator from cells/regulator/sizes.toml; do not edit.
* stand-in divider of kit rhigh resistors, to be replaced by the MOS divider with its trim
* compensation capacitors (um2): miller 10000, shunt 10000, output 16000
.subckt regulator vin_high vin_low vout vsense trim0 trim1 trim2 trim3 vref vss
* reference and amplifier
xreference vsense vref pbias nbias vss reference
xamplifier vsense vref vx pbias nbias gate comp xo vss amplifier
* driver: sink, cascode, mirror and pass device
xmsink sd gate ss vss sg13_lv_nmos w=1u l=7u
xrdegeneration ss vss vss rhigh w=0.5u l=3u
xmcascode pg vin_high sd vss sg13_hv_nmos w=8u l=0.5u
xmdiode pg pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass1 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass2 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass3 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass4 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass5 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass6 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass7 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass8 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass9 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass10 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass11 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass12 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass13 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass14 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass15 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass16 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass17 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass18 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass19 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass20 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass21 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass22 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass23 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass24 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
xmpass25 vout pg vin_high vin_high sg13_hv_pmos w=4u l=0.45u
* stand-in divider (kit rhigh, until the MOS divider is built)
xrupper vsense vx vss rhigh w=0.5u l=301.675u
xrlower vx vss vss rhigh w=0.5u l=315.77u
* compensation: gate to comp
xcmiller1 gate miller_rc cap_cmim w=25u l=25u
xcmiller2 gate miller_rc cap_cmim w=25u l=25u
xcmiller3 gate miller_rc cap_cmim w=25u l=25u
xcmiller4 gate miller_rc cap_cmim w=25u l=25u
xcmiller5 gate miller_rc cap_cmim w=25u l=25u
xcmiller6 gate miller_rc cap_cmim w=25u l=25u
xcmiller7 gate miller_rc cap_cmim w=25u l=25u
xcmiller8 gate miller_rc cap_cmim w=25u l=25u
xcmiller9 gate miller_rc cap_cmim w=25u l=25u
xcmiller10 gate miller_rc cap_cmim w=25u l=25u
xcmiller11 gate miller_rc cap_cmim w=25u l=25u
xcmiller12 gate miller_rc cap_cmim w=25u l=25u
xcmiller13 gate miller_rc cap_cmim w=25u l=25u
xcmiller14 gate miller_rc cap_cmim w=25u l=25u
xcmiller15 gate miller_rc cap_cmim w=25u l=25u
xcmiller16 gate miller_rc cap_cmim w=25u l=25u
xrmiller miller_rc comp vss rhigh w=0.5u l=400u
* compensation: xo to ground
xcshunt1 xo shunt_rc cap_cmim w=25u l=25u
xcshunt2 xo shunt_rc cap_cmim w=25u l=25u
xcshunt3 xo shunt_rc cap_cmim w=25u l=25u
xcshunt4 xo shunt_rc cap_cmim w=25u l=25u
xcshunt5 xo shunt_rc cap_cmim w=25u l=25u
xcshunt6 xo shunt_rc cap_cmim w=25u l=25u
xcshunt7 xo shunt_rc cap_cmim w=25u l=25u
xcshunt8 xo shunt_rc cap_cmim w=25u l=25u
xcshunt9 xo shunt_rc cap_cmim w=25u l=25u
xcshunt10 xo shunt_rc cap_cmim w=25u l=25u
xcshunt11 xo shunt_rc cap_cmim w=25u l=25u
xcshunt12 xo shunt_rc cap_cmim w=25u l=25u
xcshunt13 xo shunt_rc cap_cmim w=25u l=25u
xcshunt14 xo shunt_rc cap_cmim w=25u l=25u
xcshunt15 xo shunt_rc cap_cmim w=25u l=25u
xcshunt16 xo shunt_rc cap_cmim w=25u l=25u
xrshunt shunt_rc vss vss rhigh w=0.5u l=154u
* compensation: minimum load and output capacitance
xrminimum vout vss vss rhigh w=0.5u l=40u
xmcout1 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout2 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout3 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout4 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout5 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout6 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout7 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout8 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout9 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout10 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout11 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout12 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout13 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout14 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout15 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout16 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout17 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout18 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout19 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout20 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout21 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout22 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout23 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout24 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout25 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout26 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout27 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout28 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout29 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout30 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout31 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout32 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout33 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout34 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout35 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout36 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout37 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout38 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout39 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout40 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout41 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout42 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout43 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout44 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout45 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout46 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout47 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout48 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout49 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout50 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout51 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout52 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout53 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout54 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout55 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout56 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout57 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout58 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout59 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout60 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout61 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout62 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout63 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout64 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout65 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout66 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout67 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout68 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout69 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout70 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout71 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout72 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout73 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout74 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout75 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout76 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout77 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout78 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout79 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout80 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout81 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout82 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout83 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout84 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout85 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout86 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout87 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout88 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout89 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout90 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout91 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout92 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout93 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout94 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout95 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout96 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout97 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout98 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout99 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout100 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout101 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout102 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout103 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout104 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout105 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout106 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout107 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout108 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout109 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout110 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout111 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout112 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout113 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout114 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout115 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout116 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout117 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout118 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout119 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout120 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout121 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout122 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout123 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout124 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout125 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout126 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout127 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout128 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout129 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout130 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout131 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout132 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout133 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout134 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout135 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout136 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout137 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout138 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout139 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout140 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout141 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout142 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout143 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout144 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout145 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout146 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout147 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout148 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout149 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout150 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout151 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout152 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout153 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout154 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout155 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout156 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout157 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout158 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout159 vss vout vss vss sg13_hv_nmos w=10u l=10u
xmcout160 vss vout vss vss sg13_hv_nmos w=10u l=10u
.ends regulator
