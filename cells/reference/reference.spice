* reference: subthreshold MOS voltage reference on its own rail (vout in the regulator)
* Written by python -m cuecells.netlist reference from cells/reference/sizes.toml; do not edit.
* K = 18, K' = 18
.subckt reference vdd vref pbias nbias vss
* rail filter
xmfr vf vss vdd vdd sg13_lv_pmos w=0.5u l=2u
xmfc1 vss vf vss vss sg13_hv_nmos w=6u l=6u
xmfc2 vss vf vss vss sg13_hv_nmos w=6u l=6u
xmfc3 vss vf vss vss sg13_hv_nmos w=6u l=6u
* bias source
xmb3 nl nl vss vss sg13_hv_nmos w=4u l=4u
xmb41 x nl r vss sg13_hv_nmos w=4u l=4u
xmb42 x nl r vss sg13_hv_nmos w=4u l=4u
xmb43 x nl r vss sg13_hv_nmos w=4u l=4u
xmb44 x nl r vss sg13_hv_nmos w=4u l=4u
xmb5 pbias c x vss sg13_hv_nmos w=1u l=1u
xmres1 r c mres_1 vss sg13_lv_nmos w=0.15u l=21u
xmres2 mres_1 c mres_2 vss sg13_lv_nmos w=0.15u l=21u
xmres3 mres_2 c mres_3 vss sg13_lv_nmos w=0.15u l=21u
xmres4 mres_3 c vss vss sg13_lv_nmos w=0.15u l=21u
* start-up
xmsp1 q vss msp_1 vf sg13_hv_pmos w=0.3u l=20u
xmsp2 msp_1 vss msp_2 vf sg13_hv_pmos w=0.3u l=20u
xmsp3 msp_2 vss msp_3 vf sg13_hv_pmos w=0.3u l=20u
xmsp4 msp_3 vss vf vf sg13_hv_pmos w=0.3u l=20u
xmsd1 q nl vss vss sg13_hv_nmos w=4u l=4u
xmsd2 q nl vss vss sg13_hv_nmos w=4u l=4u
xmsd3 q nl vss vss sg13_hv_nmos w=4u l=4u
xmsd4 q nl vss vss sg13_hv_nmos w=4u l=4u
xmsk pbias q vss vss sg13_hv_nmos w=0.3u l=1u
* pbias mirror
xmpb b pbias vf vf sg13_hv_pmos w=4u l=1u
xmpv vref pbias vf vf sg13_hv_pmos w=4u l=1u
xmpo nbias pbias vf vf sg13_hv_pmos w=4u l=1u
xmb1 pbias pbias vf vf sg13_hv_pmos w=6u l=1.5u
xmb2 nl pbias vf vf sg13_hv_pmos w=6u l=1.5u
xmpa1 a pbias vf vf sg13_hv_pmos w=6u l=1.5u
xmpa2 a pbias vf vf sg13_hv_pmos w=6u l=1.5u
xmpc1 c pbias vf vf sg13_hv_pmos w=6u l=1.5u
xmpc2 c pbias vf vf sg13_hv_pmos w=6u l=1.5u
xmpc3 c pbias vf vf sg13_hv_pmos w=6u l=1.5u
xmpn nb pbias vf vf sg13_hv_pmos w=6u l=1.5u
* sinks
xmn nb nb vss vss sg13_hv_nmos w=4u l=4u
xmnl dl nb vss vss sg13_hv_nmos w=4u l=4u
xmnr dr nb vss vss sg13_hv_nmos w=4u l=4u
xmno nbias nbias vss vss sg13_lv_nmos w=0.3u l=20u
* CTAT pair
xmh vss vss a a sg13_hv_pmos w=1u l=9u
xml dl b a a sg13_lv_pmos w=2u l=1u
xmxl vss dl b b sg13_lv_pmos w=1u l=1u
* PTAT pair
xmf vss b c c sg13_lv_pmos w=2u l=1u
xmr1 dr vref c c sg13_lv_pmos w=2u l=1u
xmr2 dr vref c c sg13_lv_pmos w=2u l=1u
xmr3 dr vref c c sg13_lv_pmos w=2u l=1u
xmr4 dr vref c c sg13_lv_pmos w=2u l=1u
xmr5 dr vref c c sg13_lv_pmos w=2u l=1u
xmr6 dr vref c c sg13_lv_pmos w=2u l=1u
xmr7 dr vref c c sg13_lv_pmos w=2u l=1u
xmr8 dr vref c c sg13_lv_pmos w=2u l=1u
xmr9 dr vref c c sg13_lv_pmos w=2u l=1u
xmxr vss dr vref vref sg13_lv_pmos w=1u l=8u
* averaging capacitors
xmab1 b vref b b sg13_lv_pmos w=2u l=2u
xmab2 b vref b b sg13_lv_pmos w=2u l=2u
xmac c vref c c sg13_lv_pmos w=2u l=2u
.ends reference
