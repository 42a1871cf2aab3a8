* stim_channel: biphasic stimulator channel, sink and source drivers with their switches and
* the compliance monitor, as four sub-blocks

* the hold node: MOP, C1 and S5, drawn as one cell by hold.tcl
.subckt hold O2 SG SGB VY VDD VSS
XMOP VY HOLD VDD VDD sg13_hv_pmos w=90u l=1u ng=9
XC1 HOLD VDD c1
XS5 O2 HOLD SG SGB VDD VSS s5
.ends hold

* the sink: both DACs with their bit switches and reference replicas, MC1, and the bias with OTA1
.subckt sink VDD VSS IREF_THR IREF_OFF IBIAS THR0 THR1 THR2 THR3 THR4 OFF0 OFF1 OFF2 OFF3 OFF4 EN
+ BN BP ENB NG O1 VREFP
* threshold and offset DACs; each reference unit sinks its IREF through a replica of the
* bit switch and of the cascode, so it sees the drain voltage of the output units
XTHR DT0 DT1 DT2 DT3 DT4 DRT IREF_THR VSS VSS sinkdac
XOFF DO0 DO1 DO2 DO3 DO4 DRO IREF_OFF VSS VSS sinkdac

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

* reference replicas: bit switch always on, cascode held by its own OTA so that RT and RO sit at VREFN
XSRT DRT VDD RT VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMRT IREF_THR CT RT VSS sg13_hv_nmos w=4u l=2u ng=1
XSRO DRO VDD RO VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMRO IREF_OFF CO RO VSS sg13_hv_nmos w=4u l=2u ng=1

* replica OTAs, as OTA1 at half its tail current
XRT1 NRT VREFN TRT VDD sg13_hv_pmos w=4u l=2u ng=1
XRT2 CT RT TRT VDD sg13_hv_pmos w=4u l=2u ng=1
XRT3 NRT NRT SRT VSS sg13_hv_nmos w=2u l=2u ng=1
XRT4 CT NRT SRT VSS sg13_hv_nmos w=2u l=2u ng=1
XRT5 TRT BP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XRT6 SRT EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XRO1 NRO VREFN TRO VDD sg13_hv_pmos w=4u l=2u ng=1
XRO2 CO RO TRO VDD sg13_hv_pmos w=4u l=2u ng=1
XRO3 NRO NRO SRO VSS sg13_hv_nmos w=2u l=2u ng=1
XRO4 CO NRO SRO VSS sg13_hv_nmos w=2u l=2u ng=1
XRO5 TRO BP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XRO6 SRO EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* with EN low the replica cascodes are held fully on, so each reference stays
* diode-connected and its IREF keeps a path to VSS. XRT6 and XRO6 open the OTA
* mirrors then, or the pulled-up output drives the input pair backwards into them
XPT CT EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XPO CO EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

* replica OTA compensation
XCT CT VSS cap_cmim w=7u l=7u
XCO CO VSS cap_cmim w=7u l=7u

* the sink's current runs through VX, O1 and VSS
* coalt::block wide VX O1 VSS

* sink cascode
XMC1 O1 NG VX VSS sg13_hv_nmos w=200u l=2u ng=20

* bias rails, VREFN, VREFP and OTA1, drawn as the block sink_bias
XBIAS VDD VSS IBIAS EN ENB BN BP VREFN VREFP VX NG sink_bias
.ends sink

* the source: MOP, C1, S5 with its SG inverter, MC2 and OTA2
.subckt source VDD VSS EN SG BN CATB O2 PG VREFP
* source: MOP copies the sampled current, its gate held on C1 through S5, all three in the
* cell hold, so that HOLD stays inside it
XHOLD O2 SG SGB VY VDD VSS hold

* the source's current runs through VDD, VY and O2
* coalt::block wide VDD VY O2

* source cascode
XMC2 O2 PG VY VDD sg13_hv_pmos w=200u l=0.5u ng=20

* OTA2: NMOS pair, VREFP on the diode side. Both inputs come through NMOS followers, because
* with VY itself on the pair XP2's drain sits only VGS(XP2) - VSG(MC2) above the tail, and XP2
* left saturation at fs and at the slow cold crossing
XF1 VDD VREFP RS VSS sg13_hv_nmos w=4u l=2u ng=1
XF2 VDD VY YS VSS sg13_hv_nmos w=4u l=2u ng=1
XF3 RS BN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XF4 YS BN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XP1 NP RS TAIL2 VSS sg13_hv_nmos w=4u l=2u ng=1
XP2 PG YS TAIL2 VSS sg13_hv_nmos w=4u l=2u ng=1
XP3 NP NP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XP4 PG NP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XP5 TAIL2 BN VSS VSS sg13_hv_nmos w=4u l=4u ng=2

* MC2 is shut off while the bias is off, and in CAT, where O2 floats up to VDD: with MC2 on there,
* OTA2 pulls PG to its floor, and DP's edge then kicks PG about 1.5 V below VSS
XPG PG EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XPGC PG CATB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1

* SG's inverter, beside S5, so that SG and SGB run only from here to S5's gates
XIG1 SGB SG VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XIG2 SGB SG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends source

* the switches of the four phases, the dumps, and the control inverters but SG's
.subckt switches VDD VSS AE RE O1 O2 VSH EN SMP CAT ANO SHT DN DP ANOB CATB ENB
* the drivers' current runs through O1, O2, AE and RE, and through VDD and VSS in SRH and SRL
* coalt::block wide O1 O2 AE RE VDD VSS

* fingers of 20 um where the width allows, because every finger is a device of its own in the
* extracted netlist

* cathodic switches: O1 to AE, RE to VDD
XSCN O1 CAT AE VSS sg13_hv_nmos w=60u l=0.45u ng=3
XSCP O1 CATB AE VDD sg13_hv_pmos w=160u l=0.45u ng=8
XSRH RE CATB VDD VDD sg13_hv_pmos w=160u l=0.45u ng=8

* sampling: O1 to O2. The NMOS half follows SMP through two inverters, so DN closes before SS
* opens and O1 never floats at the end of sampling
XSSN O1 SMPD O2 VSS sg13_hv_nmos w=10u l=0.45u ng=1
XSSP O1 SMPB O2 VDD sg13_hv_pmos w=40u l=0.45u ng=2

* anodic switches: O2 to AE, RE to VSS
XSAN O2 ANO AE VSS sg13_hv_nmos w=100u l=0.45u ng=5
XSAP O2 ANOB AE VDD sg13_hv_pmos w=300u l=0.45u ng=15
XSRL RE ANO VSS VSS sg13_hv_nmos w=60u l=0.45u ng=3

* shorting: AE and RE to VSH
XSHAN AE SHT VSH VSS sg13_hv_nmos w=10u l=0.45u ng=1
XSHAP AE SHTB VSH VDD sg13_hv_pmos w=20u l=0.45u ng=1
XSHRN RE SHT VSH VSS sg13_hv_nmos w=10u l=0.45u ng=1
XSHRP RE SHTB VSH VDD sg13_hv_pmos w=20u l=0.45u ng=1

* dumps between phases: O1 to VDD, O2 to VSS
XDN O1 DNB VDD VDD sg13_hv_pmos w=20u l=0.45u ng=1
XDP O2 DP VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1

* control inverters
XIC1 CATB CAT VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2
XIC2 CATB CAT VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XIE1 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XIE2 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XIA1 ANOB ANO VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2
XIA2 ANOB ANO VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XIS1 SMPB SMP VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XIS2 SMPB SMP VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XIS3 SMPD SMPB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XIS4 SMPD SMPB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XIH1 SHTB SHT VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XIH2 SHTB SHT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XID1 DNB DN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XID2 DNB DN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends switches

* the compliance monitor: the headroom references VBN and VBP, CMP1 and CMP2
.subckt monitor VDD VSS EN CAT ANO CMPC CMPA ANOB BN BP CATB ENB NG O1 O2 PG
* headroom references: VBN follows MC1's gate down and VBP follows MC2's gate up, each through
* a narrow copy of its cascode at 1 uA, so each threshold sits near its cascode's saturation edge
XVN1 VDD NG VBN VSS sg13_hv_nmos w=10u l=2u ng=1
XVN2 VBN BN VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XVP1 VSS PG VBP VDD sg13_hv_pmos w=10u l=0.5u ng=1
XVP2 VBP BP VDD VDD sg13_hv_pmos w=2u l=2u ng=1

* CMP1: O1 against VBN, enabled by CAT; KN falls when O1 is below VBN. KA and KN are held
* while CAT or EN is low, so the output inverter never sees a floating input
XK1 TK CATB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XK2 SK BP TK VDD sg13_hv_pmos w=4u l=2u ng=1
XK3 KA KB O1 VBN SK VDD cmp1_in
XK4 KA KB VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XK5 KB KB VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XK6 KA CATB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XK7 KN KA VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XK8 KN BP VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XK9 KN CAT VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XK12 KA ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XK13 KN EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XK10 CMPC KN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XK11 CMPC KN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* CMP2: O2 against VBP, enabled by ANO; LN rises when O2 is above VBP. LA and LN are held
* while ANO or EN is low
XL1 TL ANO VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XL2 SL BN TL VSS sg13_hv_nmos w=2u l=4u ng=1
XL3 LA O2 SL VSS sg13_hv_nmos w=4u l=1u ng=1
XL4 LB VBP SL VSS sg13_hv_nmos w=4u l=1u ng=1
XL5 LB VBP SL VSS sg13_hv_nmos w=4u l=1u ng=1
XL6 LA O2 SL VSS sg13_hv_nmos w=4u l=1u ng=1
XL7 LA LB VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XL8 LB LB VDD VDD sg13_hv_pmos w=4u l=2u ng=1
XL9 LA ANO VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XL10 LN LA VDD VDD sg13_hv_pmos w=8u l=2u ng=1
XL11 LN BN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XL12 LN ANOB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XL17 LA EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XL18 LN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XL13 LM LN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XL14 LM LN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XL15 CMPA LM VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XL16 CMPA LM VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends monitor

.subckt stim_channel VDD VSS AE RE VSH IREF_THR IREF_OFF IBIAS
+ THR0 THR1 THR2 THR3 THR4 OFF0 OFF1 OFF2 OFF3 OFF4
+ EN SG SMP CAT ANO SHT DN DP CMPC CMPA

XSINK VDD VSS IREF_THR IREF_OFF IBIAS THR0 THR1 THR2 THR3 THR4 OFF0 OFF1 OFF2 OFF3 OFF4 EN BN BP
+ ENB NG O1 VREFP sink
XSOURCE VDD VSS EN SG BN CATB O2 PG VREFP source
XSWITCHES VDD VSS AE RE O1 O2 VSH EN SMP CAT ANO SHT DN DP ANOB CATB ENB switches
XMONITOR VDD VSS EN CAT ANO CMPC CMPA ANOB BN BP CATB ENB NG O1 O2 PG monitor
.ends stim_channel
