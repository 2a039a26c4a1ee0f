* Bench references: VCM through 50 Ohm, VTH through 1 kOhm, IBIAS from a 10 uA source with 10 MOhm
* VTH sits 13.6 mV above VCM, which centres the counting threshold at the pad over the
* three sign-off corners with mismatch (threshold bench, 20 samples each).
.param vcm_level=0.15 vth_level={vcm_level + 13.6m}

.subckt references VCM VTH IBIAS VSS
vcm_source vcm_source VSS {vcm_level}
rcm vcm_source VCM 50
vth_source vth_source VSS {vth_level}
rth vth_source VTH 1k
ibias_source VSS IBIAS 10u
rbias IBIAS VSS 10meg
.ends references
