* Bond wires from the board supply to the chip's rails
* The board side is VDD and VSS, the chip side CHIP_VDD and CHIP_VSS. Keep the references
* and the SPAD on the board ground, so that the chip's ground bounce shows against them.
.subckt bondwires VDD VSS CHIP_VDD CHIP_VSS inductance=1n resistance=0.2
lvdd VDD vdd_wire {inductance}
rvdd vdd_wire CHIP_VDD {resistance}
lvss VSS vss_wire {inductance}
rvss vss_wire CHIP_VSS {resistance}
.ends bondwires
