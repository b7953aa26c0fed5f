* Pomelo bias and trim DAC

.subckt pomelo_bias vdd vss iref code4 code3 code2 code1 code0 pd nbias ncas pbias pcas pd_n

* power-down inverter
* The pfet is a stacked pair because a single one leaks 0.3 uA at ff, 85 C.
xpdp0 pdstack pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair drives 0.4 pF in 0.5 ns
xpdp1 pd_n pd pdstack vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second of the pair
xpdn pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the pfet edge

* reference diode
xshunt iref pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 52 uA at 40 mV so the pin stays low
xref0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 7.3 uA
xref1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 7.3 uA
xref2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 7.3 uA
xref3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 7.3 uA
xref4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 7.3 uA
xref5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 7.3 uA
xref6 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 7.3 uA

* PTAT shares
xptatp0 mixp iref vss vss sky130_fd_pr__nfet_01v8 w=1.039 l=1 ad=0.3013 as=0.3013 pd=2.658 ps=2.658 $ trimmed to 25 uA a unit at code 14
xptatn0 refn iref vss vss sky130_fd_pr__nfet_01v8 w=1.026 l=1 ad=0.2975 as=0.2975 pd=2.632 ps=2.632 $ trimmed to 25 uA a unit at code 14

* CTAT core
* The core current is the Vgs of xcore across the triode xresistor, split evenly between the lines.
xcorebias core mixp railp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one line unit, 3.85 uA
xcore core gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for a low Vgs, leaves the shares headroom
xctatp mixp core gate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ share for the pbias line
xctatn refn core gate vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ share for the nbias line
xresistor0 gate vdd resistor1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode segment, the length sets the CTAT share
xresistor1 resistor1 vdd resistor2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode segment, the length sets the CTAT share
xresistor2 resistor2 vdd resistor3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode segment, the length sets the CTAT share
xresistor3 resistor3 vdd resistor4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode segment, the length sets the CTAT share
xresistor4 resistor4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode segment, the length sets the CTAT share
xccore core vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, keeps the two-device loop stable

* pbias line reference
xswitchp railp pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 5 mV at 20 uA
xmixp0 mixp mixp railp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit, 3.85 uA
xmixp1 mixp mixp railp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit, 3.85 uA
xcopyp0 refp mixp railp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit, 3.85 uA
xcopyp1 refp mixp railp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line unit, 3.85 uA
xrefp0 refp refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit, 3.85 uA
xrefp1 refp refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit, 3.85 uA

* nbias line reference
xrefn0 refn refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit, 3.85 uA
xrefn1 refn refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit, 3.85 uA

* pbias DAC bank
* fixed group
xdacp_fixed_0 sinkp_fixed_0 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_0 pbias pd_n sinkp_fixed_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_1 sinkp_fixed_1 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_1 pbias pd_n sinkp_fixed_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_2 sinkp_fixed_2 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_2 pbias pd_n sinkp_fixed_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_3 sinkp_fixed_3 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_3 pbias pd_n sinkp_fixed_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_4 sinkp_fixed_4 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_4 pbias pd_n sinkp_fixed_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_5 sinkp_fixed_5 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_5 pbias pd_n sinkp_fixed_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_6 sinkp_fixed_6 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_6 pbias pd_n sinkp_fixed_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_7 sinkp_fixed_7 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_7 pbias pd_n sinkp_fixed_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_8 sinkp_fixed_8 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_8 pbias pd_n sinkp_fixed_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_9 sinkp_fixed_9 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_9 pbias pd_n sinkp_fixed_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_10 sinkp_fixed_10 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_10 pbias pd_n sinkp_fixed_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_11 sinkp_fixed_11 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_11 pbias pd_n sinkp_fixed_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_12 sinkp_fixed_12 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_12 pbias pd_n sinkp_fixed_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_13 sinkp_fixed_13 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_13 pbias pd_n sinkp_fixed_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_14 sinkp_fixed_14 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_14 pbias pd_n sinkp_fixed_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_15 sinkp_fixed_15 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_15 pbias pd_n sinkp_fixed_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_16 sinkp_fixed_16 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_16 pbias pd_n sinkp_fixed_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_17 sinkp_fixed_17 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_17 pbias pd_n sinkp_fixed_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_18 sinkp_fixed_18 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_18 pbias pd_n sinkp_fixed_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_19 sinkp_fixed_19 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_19 pbias pd_n sinkp_fixed_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_20 sinkp_fixed_20 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_20 pbias pd_n sinkp_fixed_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_21 sinkp_fixed_21 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_21 pbias pd_n sinkp_fixed_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_22 sinkp_fixed_22 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_22 pbias pd_n sinkp_fixed_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_23 sinkp_fixed_23 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_23 pbias pd_n sinkp_fixed_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_fixed_24 sinkp_fixed_24 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_fixed_24 pbias pd_n sinkp_fixed_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
* code0 group
xdacp_code0_0 sinkp_code0_0 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code0_0 pbias code0 sinkp_code0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
* code1 group
xdacp_code1_0 sinkp_code1_0 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code1_0 pbias code1 sinkp_code1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code1_1 sinkp_code1_1 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code1_1 pbias code1 sinkp_code1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
* code2 group
xdacp_code2_0 sinkp_code2_0 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code2_0 pbias code2 sinkp_code2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code2_1 sinkp_code2_1 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code2_1 pbias code2 sinkp_code2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code2_2 sinkp_code2_2 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code2_2 pbias code2 sinkp_code2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code2_3 sinkp_code2_3 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code2_3 pbias code2 sinkp_code2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
* code3 group
xdacp_code3_0 sinkp_code3_0 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code3_0 pbias code3 sinkp_code3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code3_1 sinkp_code3_1 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code3_1 pbias code3 sinkp_code3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code3_2 sinkp_code3_2 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code3_2 pbias code3 sinkp_code3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code3_3 sinkp_code3_3 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code3_3 pbias code3 sinkp_code3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code3_4 sinkp_code3_4 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code3_4 pbias code3 sinkp_code3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code3_5 sinkp_code3_5 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code3_5 pbias code3 sinkp_code3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code3_6 sinkp_code3_6 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code3_6 pbias code3 sinkp_code3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code3_7 sinkp_code3_7 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code3_7 pbias code3 sinkp_code3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
* code4 group
xdacp_code4_0 sinkp_code4_0 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_0 pbias code4 sinkp_code4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_1 sinkp_code4_1 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_1 pbias code4 sinkp_code4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_2 sinkp_code4_2 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_2 pbias code4 sinkp_code4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_3 sinkp_code4_3 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_3 pbias code4 sinkp_code4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_4 sinkp_code4_4 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_4 pbias code4 sinkp_code4_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_5 sinkp_code4_5 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_5 pbias code4 sinkp_code4_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_6 sinkp_code4_6 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_6 pbias code4 sinkp_code4_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_7 sinkp_code4_7 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_7 pbias code4 sinkp_code4_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_8 sinkp_code4_8 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_8 pbias code4 sinkp_code4_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_9 sinkp_code4_9 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_9 pbias code4 sinkp_code4_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_10 sinkp_code4_10 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_10 pbias code4 sinkp_code4_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_11 sinkp_code4_11 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_11 pbias code4 sinkp_code4_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_12 sinkp_code4_12 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_12 pbias code4 sinkp_code4_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_13 sinkp_code4_13 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_13 pbias code4 sinkp_code4_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_14 sinkp_code4_14 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_14 pbias code4 sinkp_code4_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacp_code4_15 sinkp_code4_15 refp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC unit
xswp_code4_15 pbias code4 sinkp_code4_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop

* nbias DAC bank
* The bank and its reference diode share one switched rail, so the switch drop cancels.
xswitchn railn pd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ drop under 5 mV at 0.22 mA
* fixed group
xdacn_fixed_0 srcn_fixed_0 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_0 srcn_fixed_0 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_1 srcn_fixed_1 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_1 srcn_fixed_1 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_2 srcn_fixed_2 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_2 srcn_fixed_2 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_3 srcn_fixed_3 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_3 srcn_fixed_3 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_4 srcn_fixed_4 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_4 srcn_fixed_4 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_5 srcn_fixed_5 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_5 srcn_fixed_5 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_6 srcn_fixed_6 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_6 srcn_fixed_6 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_7 srcn_fixed_7 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_7 srcn_fixed_7 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_8 srcn_fixed_8 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_8 srcn_fixed_8 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_9 srcn_fixed_9 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_9 srcn_fixed_9 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_10 srcn_fixed_10 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_10 srcn_fixed_10 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_11 srcn_fixed_11 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_11 srcn_fixed_11 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_12 srcn_fixed_12 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_12 srcn_fixed_12 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_13 srcn_fixed_13 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_13 srcn_fixed_13 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_14 srcn_fixed_14 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_14 srcn_fixed_14 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_15 srcn_fixed_15 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_15 srcn_fixed_15 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_16 srcn_fixed_16 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_16 srcn_fixed_16 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_17 srcn_fixed_17 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_17 srcn_fixed_17 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_18 srcn_fixed_18 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_18 srcn_fixed_18 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_19 srcn_fixed_19 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_19 srcn_fixed_19 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_20 srcn_fixed_20 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_20 srcn_fixed_20 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_21 srcn_fixed_21 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_21 srcn_fixed_21 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_22 srcn_fixed_22 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_22 srcn_fixed_22 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_23 srcn_fixed_23 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_23 srcn_fixed_23 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_fixed_24 srcn_fixed_24 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_fixed_24 srcn_fixed_24 pd_n nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
* code0 group
xdacn_code0_0 srcn_code0_0 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code0_0 srcn_code0_0 code0 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
* code1 group
xdacn_code1_0 srcn_code1_0 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code1_0 srcn_code1_0 code1 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code1_1 srcn_code1_1 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code1_1 srcn_code1_1 code1 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
* code2 group
xdacn_code2_0 srcn_code2_0 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code2_0 srcn_code2_0 code2 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code2_1 srcn_code2_1 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code2_1 srcn_code2_1 code2 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code2_2 srcn_code2_2 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code2_2 srcn_code2_2 code2 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code2_3 srcn_code2_3 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code2_3 srcn_code2_3 code2 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
* code3 group
xdacn_code3_0 srcn_code3_0 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code3_0 srcn_code3_0 code3 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code3_1 srcn_code3_1 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code3_1 srcn_code3_1 code3 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code3_2 srcn_code3_2 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code3_2 srcn_code3_2 code3 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code3_3 srcn_code3_3 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code3_3 srcn_code3_3 code3 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code3_4 srcn_code3_4 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code3_4 srcn_code3_4 code3 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code3_5 srcn_code3_5 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code3_5 srcn_code3_5 code3 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code3_6 srcn_code3_6 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code3_6 srcn_code3_6 code3 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code3_7 srcn_code3_7 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code3_7 srcn_code3_7 code3 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
* code4 group
xdacn_code4_0 srcn_code4_0 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_0 srcn_code4_0 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_1 srcn_code4_1 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_1 srcn_code4_1 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_2 srcn_code4_2 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_2 srcn_code4_2 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_3 srcn_code4_3 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_3 srcn_code4_3 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_4 srcn_code4_4 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_4 srcn_code4_4 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_5 srcn_code4_5 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_5 srcn_code4_5 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_6 srcn_code4_6 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_6 srcn_code4_6 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_7 srcn_code4_7 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_7 srcn_code4_7 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_8 srcn_code4_8 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_8 srcn_code4_8 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_9 srcn_code4_9 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_9 srcn_code4_9 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_10 srcn_code4_10 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_10 srcn_code4_10 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_11 srcn_code4_11 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_11 srcn_code4_11 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_12 srcn_code4_12 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_12 srcn_code4_12 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_13 srcn_code4_13 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_13 srcn_code4_13 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_14 srcn_code4_14 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_14 srcn_code4_14 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop
xdacn_code4_15 srcn_code4_15 refn railn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit
xswn_code4_15 srcn_code4_15 code4 nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 mV drop

* pbias line diode
xpswitch0 pswitch0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same switch as a section unit
xpdiode0 pbias pbias pswitch0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ section unit, 25 uA
xpswitch1 pswitch1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same switch as a section unit
xpdiode1 pbias pbias pswitch1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ section unit, 25 uA
xpswitch2 pswitch2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same switch as a section unit
xpdiode2 pbias pbias pswitch2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ section unit, 25 uA
xpswitch3 pswitch3 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same switch as a section unit
xpdiode3 pbias pbias pswitch3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ section unit, 25 uA
xpswitch4 pswitch4 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same switch as a section unit
xpdiode4 pbias pbias pswitch4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ section unit, 25 uA
xpswitch5 pswitch5 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same switch as a section unit
xpdiode5 pbias pbias pswitch5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ section unit, 25 uA

* nbias line diode
xndiode0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ section unit, 25 uA
xndiode1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ section unit, 25 uA
xndiode2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ section unit, 25 uA
xndiode3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ section unit, 25 uA
xndiode4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ section unit, 25 uA
xndiode5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ section unit, 25 uA

* ncas generator
xncasswitch ncasrail pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same switch as a section unit
xncassource ncas pbias ncasrail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pbias unit, 25 uA
xncasdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, holds 0.2 V under the cascode

* pcas generator
xpcasswitch pcasrail pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries 25 uA
xpcasdiode pcas pcas pcasrail vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ narrow, holds 0.2 V over the cascode
xpcassink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one nbias unit, 25 uA

* power-down clamps
xclampmixp mixp pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pfet mirrors off
xclamprefn refn pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the nbias bank off
xclamprefp refp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pbias bank off
xclampcore core pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the CTAT core off
xclamppbias pbias pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the pbias line up in 20 ns
xclamppcas pcas pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the pcas line up in 20 ns
xclampnbias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the nbias line down in 20 ns
xclampncas ncas pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the ncas line down in 20 ns

* estimated wire load
cwire_pdstack pdstack vss 3f
cwire_resistor1 resistor1 vss 3f
cwire_resistor2 resistor2 vss 3f
cwire_resistor3 resistor3 vss 3f
cwire_resistor4 resistor4 vss 3f
cwire_mixp mixp vss 3f
cwire_refp refp vss 3f
cwire_refn refn vss 3f
cwire_railp railp vss 3f
cwire_railn railn vss 3f
cwire_core core vss 3f
cwire_gate gate vss 3f
cwire_ncasrail ncasrail vss 3f
cwire_pcasrail pcasrail vss 3f
cwire_iref iref vss 5f
.ends pomelo_bias
