headroom: least vds over vdsat in the comparator's first stage and auto-zero stage
.include ../ip/core.spice
.include ../ip/amp.spice
.include ../bench/spad.spice
.include ../bench/sources.spice

vdd vdd 0 {vdd}
xreferences vcm vth ibias 0 references

* pad at rest, code 16, auto-zero first as at power-up
vlow low 0 0
vhigh high 0 {vdd}
vtrigger trigger 0 0
xspad pad trigger 0 spad
vaz az 0 pwl(0 {vdd} 200n {vdd} 201n 0)
* CAL rises at 300 ns once calon is set
vcalshape calshape 0 pwl(0 0 300n 0 301n 1)
vcalon calon 0 dc 0
bcal cal 0 v = v(calshape) * v(calon) * v(vdd)
xcore pad vcm vth ibias low low low low high az cal low low low out vdd 0 core
xload out_load out vdd 0 sg13g2_buf_1

.control
* The amplifier is simulated from its layout, whose devices the extractor numbers anew,
* so only the comparator is probed by name. The auto-zero stage is probed while it runs.
* Its mirrors are stacks of two long devices, and only the upper device of each
* stack needs to be saturated.
set nmos = ( xcore.xcomp.xpre.xm3 xcore.xcomp.xpre.xm4 )
set pmos = ( xcore.xcomp.xpre.xmtail xcore.xcomp.xpre.xm1 xcore.xcomp.xpre.xm2 xcore.xcomp.xpre.xmatail xcore.xcomp.xpre.xma xcore.xcomp.xpre.xmb )
set az_nmos = ( xcore.xcomp.xaz.xmzdc xcore.xcomp.xaz.xmzmc )
set az_pmos = ( xcore.xcomp.xaz.xmzt xcore.xcomp.xaz.xmz1 xcore.xcomp.xaz.xmz2 )
let least = 1

* auto-zero at the operating point, then counting, then CAL raised
let phase = 0
while phase lt 3
  if phase eq 0
    set state = az
    set nmos_now = ( $nmos $az_nmos )
    set pmos_now = ( $pmos $az_pmos )
    op
  end
  if phase eq 1
    set state = count
    set nmos_now = ( $nmos )
    set pmos_now = ( $pmos )
    tran 1n 500n
  end
  if phase eq 2
    set state = cal
    alter vcalon dc = 1
    tran 1n 500n
  end
  let state_least = 1
  foreach device $nmos_now
    let margin = @n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss]
    if margin lt state_least
      let state_least = margin
      set tightest = $device
    end
  end
  foreach device $pmos_now
    let margin = @n.{$device}.nsg13_lv_pmos[vds] - @n.{$device}.nsg13_lv_pmos[vdss]
    if margin lt state_least
      let state_least = margin
      set tightest = $device
    end
  end
  let state_mv = 1000 * state_least
  echo "headroom_{$state}_mv = $&state_mv"
  echo "tightest while $state: $tightest"
  if state_least lt least
    let least = state_least
  end
  destroy all
  let phase = phase + 1
end
let headroom_mv = 1000 * least
echo "headroom_mv = $&headroom_mv"
.endc
.end
