charge_resistive: 250 uA in the cathodic window and 247.5 uA in the anodic one, set by voltages across 3 kOhm
.param vdd=3.3
.include phases_short.inc

* RE follows CAT to 0.75 V and AE follows ANO to 0.7425 V
ere re 0 cat 0 {0.75 / 3.3}
eae ae 0 ano 0 {0.7425 / 3.3}
vmeas re load 0
rload load ae 3k
