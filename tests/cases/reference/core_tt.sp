* reference core with K = 3 at mos_tt, vin_low 0.5 V, node voltages over temperature
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt

vin vin_low 0 0.5
xmc dc a a 0 sg13_lv_nmos w=1u l=8u ng=1
xmct vin_low a dc 0 sg13_lv_nmos w=7u l=1u ng=1
xmh a a 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xmf1 df a vref 0 sg13_lv_nmos w=1u l=8u ng=1
xmf2 df a vref 0 sg13_lv_nmos w=1u l=8u ng=1
xmf3 df a vref 0 sg13_lv_nmos w=1u l=8u ng=1
xmft vin_low a df 0 sg13_lv_nmos w=20u l=1u ng=1
xmr vref vref 0 0 sg13_lv_nmos w=1u l=8u ng=1

.control
set num_threads=1
foreach t -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$t
  op
  echo $t $&v(a) $&v(dc) $&v(vref) $&v(df) >> nodes.txt
end
.endc
.end
