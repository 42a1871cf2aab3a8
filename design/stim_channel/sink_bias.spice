* sink_bias: the sink's bias network and OTA1, laid out by coalt::block from this file

* bias: NMOS and PMOS rails from IBIAS, VREFN from 4 uA into rppd and VREFP from 4 uA out of
* rppd to VDD, cut off when EN is low. OTA1: PMOS pair with its well on VDD, VREFN on the
* non-inverting side, its output NG on the gate of the sink cascode
.subckt sink_bias VDD VSS IBIAS EN ENB BN BP VREFN VREFP VX NG
XB1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XB2 IBIAS EN BN VSS sg13_hv_nmos w=1u l=0.45u ng=1
XB3 BN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XB4 BP BN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XB5 BP BP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XB6 BP EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XB7 VREFN BP VDD VDD sg13_hv_pmos w=8u l=2u ng=2
XRN1 VREFN RN VSS rppd w=0.5u l=100u
XRN2 RN VSS VSS rppd w=0.5u l=100u
XB8 VREFP BN VSS VSS sg13_hv_nmos w=4u l=4u ng=2
XRP1 VDD RP VSS rppd w=0.5u l=100u
XRP2 RP VREFP VSS rppd w=0.5u l=100u
XA1 NA VREFN TAIL VDD sg13_hv_pmos w=4u l=2u ng=1
XA2 NG VX TAIL VDD sg13_hv_pmos w=4u l=2u ng=1
XA3 NA NA VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XA4 NG NA VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XA5 TAIL BP VDD VDD sg13_hv_pmos w=8u l=2u ng=2
.ends sink_bias
