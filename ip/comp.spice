* comp: auto-zeroed comparator with a stored baseline for calibration

.subckt comp INP VTH VCM CAL AZ HYST OUT IB VDD VSS
xpre INP VTH HA HB STEER STEERB HYSTB D1 D2 CM IB VDD VSS comp_pre
xaz D1 D2 HA HB AZ CAL STEER STEERB IB VDD VSS comp_az
xfilter D1 D2 CM CAL VDD VSS comp_filter
xout D1 D2 CM HYST STEERB HYSTB OUT VDD VSS comp_out
xwires D1 D2 HA HB CAL OUT VSS comp_wires
* VTH is held against VCM, not VSS, so that it follows the avalanche charge that CP
* puts on VCM, which the amplifier passes to OUTA one to one.
xcvth VTH VCM cap_cmim w=58u l=58u                  ; 5 pF for what the neutralisation leaves of the pair's kick
.ends

* first stage
.subckt comp_pre INP VTH HA HB STEER STEERB HYSTB D1 D2 CM IB VDD VSS

* bias
xmbias IB IB VDD VDD sg13_lv_pmos w=8u l=1u          ; wide 10 uA diode keeps every tail out of triode at 1.08 V
xmtail S IB VDD VDD sg13_lv_pmos w=8u l=1u m=70      ; 700 uA, gm of the main pair sets the count delay

* main pair
* The pair drives D1 and D2 directly. A cascode under it leaves too little between
* S and VSS at ff_hot (0.61 V for pair, cascode and load), and the switched 2.6 kOhm
* below sets the counting time constant, so the pair's drain capacitance costs little.
xm1 D1 INP S VDD sg13_lv_pmos w=440u l=0.25u ng=40   ; 110 um2 for 0.21 mV sigma, short for gm
xm2 D2 VTH S VDD sg13_lv_pmos w=440u l=0.25u ng=40   ; 110 um2 for 0.21 mV sigma, short for gm

* neutralisation
* Each gate sees the other side's drain through a copy of its own gate-drain
* capacitance, so a differential swing of D1 and D2 puts no charge on VTH or INP.
* Without it an avalanche pulled VTH up by 1.7 mV just before the crossing.
xcn1 VTH D1 cap_cmim w=10.8u l=10.8u                 ; 175 fF, the pair's gate-drain overlap at tt
xcn2 INP D2 cap_cmim w=10.8u l=10.8u                 ; matches xcn1

* loads
* The load gates sit on the resistor midpoint, which makes the loads look inductive
* in common mode. Larger resistors give a sharp resonance near 50 MHz.
xm3 D1 CM VSS VSS sg13_lv_nmos w=84u l=1u ng=14     ; 350 uA, wide for a low D that leaves the pair its vds
xm4 D2 CM VSS VSS sg13_lv_nmos w=84u l=1u ng=14     ; matches xm3
xr1 D1 CM VSS rppd w=0.5u l=20u                      ; 10 kOhm, low enough to damp the common-mode loop
xr2 D2 CM VSS rppd w=0.5u l=20u                      ; 10 kOhm, low enough to damp the common-mode loop

* decision gain
* The short pair has a low output resistance, so a cross-coupled pair cancels part
* of the load conductance for a gain of 22 to 33 in auto-zero and CAL. It is off
* while counting, where it would slow the stage.
xm5 D1 D2 XS VSS sg13_lv_nmos w=5u l=1u              ; gain of 22 at ff_hot, well short of a latch
xm6 D2 D1 XS VSS sg13_lv_nmos w=5u l=1u              ; matches xm5
xsx XS STEER VSS VSS sg13_lv_nmos w=4u l=0.13u       ; on with the auxiliary pair

* counting gain
* While counting, 2.6 kOhm across D1 and D2 cuts the first-stage gain to 7 to 10,
* so the stage rests closer to balance and recovers faster. It is open during
* auto-zero and CAL, where the decision needs the full gain.
xrk1 D1 K1 VSS rppd w=0.5u l=5u                      ; 2.7 kOhm
xkn K1 STEERB K2 VSS sg13_lv_nmos w=16u l=0.13u ng=4 ; under 0.6 kOhm at ss_cold, so the gain holds over corners
xrk2 D2 K2 VSS rppd w=0.5u l=5u                      ; matches xrk1

* auxiliary pair
xmatail SA IB VDD VDD sg13_lv_pmos w=8u l=1u m=18    ; 180 uA, range for VTH 10 mV off the baseline at ss_cold
xma XA HA SA SA sg13_lv_pmos w=192u l=0.5u ng=24     ; density of the 120 uA design, so SA leaves the tail its vds
xmb XB HB SA SA sg13_lv_pmos w=192u l=0.5u ng=24     ; matches xma

* drain current steering
* The steering switches run as cascodes with their gates at a rail, so XA and XB
* stay at the same level in both states and the aux drains kick nothing onto the holds.
xs1 D1 STEERB XA XA sg13_lv_pmos w=48u l=0.13u ng=6 ; low Vsg leaves the aux pair its vds
xs2 VSS STEER XA XA sg13_lv_pmos w=48u l=0.13u ng=6 ; matches xs1
xs3 D2 STEERB XB XB sg13_lv_pmos w=48u l=0.13u ng=6 ; matches xs1
xs4 VSS STEER XB XB sg13_lv_pmos w=48u l=0.13u ng=6 ; matches xs1

* hysteresis
xmhyst SH IB VDD VDD sg13_lv_pmos w=8u l=1u          ; 10 uA into D2 is about 2 mV at INP
xshyst D2 HYSTB SH VDD sg13_lv_pmos w=0.5u l=0.13u   ; minimum switch
.ends

* auto-zero gain stage and holds
.subckt comp_az D1 D2 HA HB AZ CAL STEER STEERB IB VDD VSS

* control
xi1p AZB AZ VDD VDD sg13_lv_pmos w=1u l=0.13u        ; logic
xi1n AZB AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; logic
xi2p AZ2 AZB VDD VDD sg13_lv_pmos w=1u l=0.13u       ; delay
xi2n AZ2 AZB VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; delay
xi3p AZ3 AZ2 VDD VDD sg13_lv_pmos w=1u l=0.13u       ; delay
xi3n AZ3 AZ2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; delay
xi4p AZD AZ3 VDD VDD sg13_lv_pmos w=1u l=0.13u       ; delay
xi4n AZD AZ3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; delay
xi5p AZDB AZD VDD VDD sg13_lv_pmos w=1u l=0.13u      ; logic
xi5n AZDB AZD VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; logic

* steer = AZD or CAL
* The stage and the steering follow the delayed AZD, so the holds are already
* open when the loop is disturbed at the end of auto-zero.
xnrp1 NR1 AZD VDD VDD sg13_lv_pmos w=2u l=0.13u      ; stacked pull-up
xnrp2 STEERB CAL NR1 VDD sg13_lv_pmos w=2u l=0.13u   ; stacked pull-up
xnrn1 STEERB AZD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; logic
xnrn2 STEERB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; logic
xisp STEER STEERB VDD VDD sg13_lv_pmos w=2u l=0.13u  ; drives four switch gates
xisn STEER STEERB VSS VSS sg13_lv_nmos w=1u l=0.13u  ; drives four switch gates

* gain stage
xmzt ZT IB VDD VDD sg13_lv_pmos w=0.8u l=1u          ; 1 uA, at 0.5 uA the null at ff_hot grew from 0.12 to 0.76 mV
xmzen ZS AZDB ZT VDD sg13_lv_pmos w=4u l=0.13u       ; enable, wide for a small drop
* The pair's body is on VDD. Its Vsg then rises with VDD - ZS, most at ff_hot where
* ZS would otherwise sit too close to the hold level, and least at ss_cold, where
* the tail needs the room.
xmz1 Z D2 ZS VDD sg13_lv_pmos w=24u l=0.5u ng=2     ; 12 um2, low Vsg leaves the tail its headroom at ss_cold
xmz2 P D1 ZS VDD sg13_lv_pmos w=24u l=0.5u ng=2     ; matches xmz1
* The NMOS mirror is stacked because a single long device has a poor output
* resistance here, and the loop gain would drop under 100 at ff_hot.
xmzd PM P VSS VSS sg13_lv_nmos w=1u l=4u             ; lower half of the stack
xmzdc P P PM VSS sg13_lv_nmos w=1u l=4u              ; upper half of the stack
xmzm ZM P VSS VSS sg13_lv_nmos w=1u l=4u             ; lower half of the stack
xmzmc Z P ZM VSS sg13_lv_nmos w=1u l=4u              ; upper half, shields ZM from Z

* hold reference
xmref VR IB VDD VDD sg13_lv_pmos w=4u l=1u           ; 5 uA
xrref VR VSS VSS rppd w=0.5u l=117u                  ; 60 kOhm gives about 0.31 V at every corner

* hold switches
* Both holds see the same switch and dummy, so injection is mostly common mode.
xsa Z AZ HA VSS sg13_lv_nmos w=0.5u l=0.13u          ; small charge
xda HA AZB HA VSS sg13_lv_nmos w=0.25u l=0.13u       ; half-size dummy
xsb VR AZ HB VSS sg13_lv_nmos w=0.5u l=0.13u         ; matches xsa
xdb HB AZB HB VSS sg13_lv_nmos w=0.25u l=0.13u       ; half-size dummy
xpark Z AZB VR VSS sg13_lv_nmos w=0.5u l=0.13u       ; parks Z at VR so both switches leak alike

* holds
* The holds set the loop's crossover, near 4 MHz, and so the noise that auto-zero
* freezes on them. Larger holds slew too slowly on the stage's 1 uA: at 8 pF a
* 10 mV step of the baseline left 0.3 mV after auto-zero at ss_cold.
xca HA VSS cap_cmim w=51.6u l=51.6u                  ; 4 pF
xcb HB VSS cap_cmim w=51.6u l=51.6u                  ; matches xca
.ends

* second stage and output
.subckt comp_out D1 D2 CM HYST STEERB HYSTB OUT VDD VSS

* second stage
* Trip point at zero differential input by the mirror ratio, not by the inverter.
xma P2 D1 VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3     ; 6 um2 for matching, short for a small load on D1
xmpa P2 P2 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=3     ; small gate for a fast mirror
xmpb N2 P2 VDD VDD sg13_lv_pmos w=6u l=0.5u ng=3     ; matches xmpa
xmb N2 D2 VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3     ; matches xma

* third stage
* Single fingers of xmpa and xma make this stage trip where N2 equals P2, which
* is where the inputs balance. The second stage is built from fingers of the
* same width, since a copy of another width moved the decision by 0.1 mV.
* The inverters after it only see a full logic swing.
xmt N3 N2 VDD VDD sg13_lv_pmos w=2u l=0.5u           ; one finger of xmpa
xms N3 CM VSS VSS sg13_lv_nmos w=4u l=0.5u           ; one finger of xma at the common-mode level

* output inverters
xi1p N4 N3 VDD VDD sg13_lv_pmos w=1u l=0.13u         ; small load on N3
xi1n N4 N3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u       ; strong pull-down for the counting edge
xi2p OUT N4 VDD VDD sg13_lv_pmos w=3u l=0.13u        ; strong pull-up for the counting edge
xi2n OUT N4 VSS VSS sg13_lv_nmos w=1u l=0.13u        ; drives the output

* hysteresis enable
* Hysteresis is held off while the auxiliary pair is steered in. In auto-zero the
* output rests on its trip point, and the hysteresis source would close a positive
* loop into D2 with two operating points.
xhp1 HYSTB HYST VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; logic
xhp2 HYSTB OUT VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; logic
xhp3 HYSTB STEERB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; logic
xhn1 HYSTB HYST HN VSS sg13_lv_nmos w=0.5u l=0.13u   ; logic
xhn2 HN OUT HN2 VSS sg13_lv_nmos w=0.5u l=0.13u      ; logic
xhn3 HN2 STEERB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; logic
.ends

* decision filter
* While CAL is high, 10 pF across D1 and D2 narrows the noise bandwidth of the
* decision to about 2 MHz. It also lags OUTA by some 60 ns, which moves the
* decision on a steep tail (0.12 mV at ff_hot on a tail 8 codes off). While CAL
* is low both plates are parked on CM, so the capacitor connects with no
* differential charge, and counting sees only the off switches.
.subckt comp_filter D1 D2 CM CAL VDD VSS
xip CALB CAL VDD VDD sg13_lv_pmos w=1u l=0.13u       ; logic
xin CALB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; logic
* The switches' resistance in series with the capacitor sets a floor on the
* filter's attenuation, which let through most of the noise at 2 kOhm.
xsa D1 CAL FA VSS sg13_lv_nmos w=40u l=0.13u ng=8    ; D sits near 0.5 V, so wide for a low resistance at ss_cold
xsb D2 CAL FB VSS sg13_lv_nmos w=40u l=0.13u ng=8    ; matches xsa
xpa FA CALB CM VSS sg13_lv_nmos w=1u l=0.13u         ; parks FA on CM
xpb FB CALB CM VSS sg13_lv_nmos w=1u l=0.13u         ; matches xpa
* Two units with opposite plates keep the bottom-plate load alike on both sides.
xcf1 FA FB cap_cmim w=58u l=58u                      ; 5 pF
xcf2 FB FA cap_cmim w=58u l=58u                      ; 5 pF
.ends

* estimated wire loads
* D1 and D2 carry 40 fF each for the pair, loads, neutralisation and filter
* wiring. CAL passes one hold only, by 1 fF, as a layout that crossed one hold
* and not the other would.
.subckt comp_wires D1 D2 HA HB CAL OUT VSS
xc1 D1 VSS cparasitic c=40f
xc2 D2 VSS cparasitic c=40f
xc3 HA VSS cparasitic c=5f
xc4 HB VSS cparasitic c=5f
xc5 OUT VSS cparasitic c=5f
xc6 CAL HA cparasitic c=1f
.ends
