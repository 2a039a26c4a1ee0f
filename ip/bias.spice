* bias: bench current mirrored to two 10 uA sinks

.subckt bias IBIAS IBA IBC VDD VSS
* long 1:1 mirror, about 1 MOhm out and within 2 % down to 0.45 V
xmd IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=10u ng=1
xma IBA IBIAS VSS VSS sg13_lv_nmos w=4u l=10u ng=1
xmc IBC IBIAS VSS VSS sg13_lv_nmos w=4u l=10u ng=1
.ends bias
