* stim_channel: biphasic stimulator channel, sink driver and cathodic switches

.subckt stim_channel VDD VSS AE RE VSH IREF_THR IREF_OFF IBIAS
+ THR0 THR1 THR2 THR3 THR4 OFF0 OFF1 OFF2 OFF3 OFF4
+ EN SG SMP CAT ANO SHT DN DP CMPC CMPA

* threshold and offset DACs; each reference unit is diode-connected to its gate
XTHR DT0 DT1 DT2 DT3 DT4 IREF_THR IREF_THR VSS VSS sinkdac
XOFF DO0 DO1 DO2 DO3 DO4 IREF_OFF IREF_OFF VSS VSS sinkdac

* bit switches onto the summing node, one 1 um finger per unit of the bit
XST0 DT0 THR0 VX VSS sg13_hv_nmos w=1u l=0.45u ng=1
XST1 DT1 THR1 VX VSS sg13_hv_nmos w=2u l=0.45u ng=2
XST2 DT2 THR2 VX VSS sg13_hv_nmos w=4u l=0.45u ng=4
XST3 DT3 THR3 VX VSS sg13_hv_nmos w=8u l=0.45u ng=8
XST4 DT4 THR4 VX VSS sg13_hv_nmos w=16u l=0.45u ng=16
XSO0 DO0 OFF0 VX VSS sg13_hv_nmos w=1u l=0.45u ng=1
XSO1 DO1 OFF1 VX VSS sg13_hv_nmos w=2u l=0.45u ng=2
XSO2 DO2 OFF2 VX VSS sg13_hv_nmos w=4u l=0.45u ng=4
XSO3 DO3 OFF3 VX VSS sg13_hv_nmos w=8u l=0.45u ng=8
XSO4 DO4 OFF4 VX VSS sg13_hv_nmos w=16u l=0.45u ng=16

* sink cascode
XMC1 O1 NG VX VSS sg13_hv_nmos w=200u l=2u ng=20

* OTA1: PMOS pair with its well on VDD, VREFN on the non-inverting side
XA1 NA VREFN TAIL VDD sg13_hv_pmos w=4u l=2u ng=1
XA2 NG VX TAIL VDD sg13_hv_pmos w=4u l=2u ng=1
XA3 NA NA VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XA4 NG NA VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XA5 TAIL BP VDD VDD sg13_hv_pmos w=8u l=2u ng=2

* bias from IBIAS, cut off when EN is low
XB1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XB2 IBIAS EN BN VSS sg13_hv_nmos w=1u l=0.45u ng=1
XB3 BN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XB4 BP BN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XB5 BP BP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XB6 BP EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XB7 VREFN BP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XRN VREFN VSS VSS rhigh w=0.5u l=52u

* cathodic switches: O1 to AE, RE to VDD
XSCN O1 CAT AE VSS sg13_hv_nmos w=60u l=0.45u ng=6
XSCP O1 CATB AE VDD sg13_hv_pmos w=160u l=0.45u ng=16
XSRH RE CATB VDD VDD sg13_hv_pmos w=160u l=0.45u ng=16

* control inverters
XIC1 CATB CAT VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2
XIC2 CATB CAT VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XIE1 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XIE2 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends stim_channel
