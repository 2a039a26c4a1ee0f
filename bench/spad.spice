* SPAD, quench resistor and bond pad, as the bench sees the sense pad

* The avalanche branch closes on TRIG (above 0.5 V) and holds while its current exceeds 100 uA.
* rqcd scales RQ, so the pad's recovery time constant RQ CD moves with it.
.subckt spad PAD TRIG VSS va=62 vb=60 rqcd=1
vcathode supply VSS {va}
* A start for the operating point: the cathode at VA and the pad near ground, not both at
* 0 V, spares Newton a 60 V step through CD that failed for some mismatch draws.
.nodeset v(cathode)={va} v(PAD)=0
rs supply cathode 100
cd cathode PAD 9p

* avalanche branch
rd cathode branch 1k
vbreak branch sense {vb}
vsense sense closed 0
savalanche closed PAD hold VSS avalanche_switch
bhold hold VSS v = max(min(v(TRIG, VSS), 1), 0.5 * i(vsense) / 100u)
.model avalanche_switch sw vt=0.5 vh=0.01 ron=1 roff=1e12

* quench resistor, pad and bond wire
rq PAD VSS {100k * rqcd}
cpad PAD VSS 0.3p
xbondpad PAD bondpad
.ends spad
