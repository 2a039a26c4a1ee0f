* amp_feedback: gain-of-2 divider of the amplifier, returned to VCM

.subckt amp_feedback OUT INN VCM VSS
* 5.0 kOhm each, equal geometry for the gain of 2
xrf OUT INN VSS rppd w=2u l=38.4u
xrg INN VCM VSS rppd w=2u l=38.4u
* 1.0 pF lead across Rf cancels the pole of the pair's gate capacitance on INN
xcf INN OUT cap_cmim w=26u l=26u
.ends amp_feedback
