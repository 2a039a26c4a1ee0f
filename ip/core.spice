* quench analog top: network, amplifier, comparator, injector and bias, with input buffers
.subckt core PAD VCM VTH IBIAS CODE0 CODE1 CODE2 CODE3 CODE4 AZ CAL HYST T0 T1 OUT VDD VSS

* input buffers
xbufc0 b0 CODE0 VDD VSS sg13g2_buf_1
xbufc1 b1 CODE1 VDD VSS sg13g2_buf_1
xbufc2 b2 CODE2 VDD VSS sg13g2_buf_1
xbufc3 b3 CODE3 VDD VSS sg13g2_buf_1
xbufc4 b4 CODE4 VDD VSS sg13g2_buf_1
xbufaz az AZ VDD VSS sg13g2_buf_2
xbufcal cal CAL VDD VSS sg13g2_buf_2
xbufhyst hyst HYST VDD VSS sg13g2_buf_1
xbuft0 t0 T0 VDD VSS sg13g2_buf_2
xbuft1 t1 T1 VDD VSS sg13g2_buf_2

* signal path
xpzc PAD x VCM b0 b1 b2 b3 b4 VDD VSS pzc
xamp x outa VCM iba VDD VSS amp
xcomp outa VTH VCM cal az hyst compout ibc VDD VSS comp
xbufout OUT compout VDD VSS sg13g2_buf_2

* test charge and bias
xinj PAD t0 t1 VDD VSS inj
xbias IBIAS iba ibc VDD VSS bias

* supply decoupling
xdecap VDD VSS decap

xwires PAD x outa iba ibc compout VSS core_wires
.ends core

* estimated wire loads between the blocks, dropped once the core is drawn
.subckt core_wires PAD x outa iba ibc compout VSS
xcpad PAD VSS cparasitic c=30f  $ pad to the network and the injector
xcx x VSS cparasitic c=20f  $ network to the amplifier input
xcouta outa VSS cparasitic c=40f  $ amplifier to comparator, about 100 um
xciba iba VSS cparasitic c=20f
xcibc ibc VSS cparasitic c=20f
xcout compout VSS cparasitic c=10f
.ends core_wires
