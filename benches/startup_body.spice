.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice
.option method=gear reltol=1e-4
.csparam ramp_us = {ramp_us}

* the dc value serves the live operating point, the ramp serves the transient
vdd vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
iin in_n in_p dc 0
.nodeset v(xdut.vbp)={vdd-0.6} v(xdut.xbias.vn)=0.4 v(xdut.xbias.vcg_raw)=0.7 v(xdut.vcg)=0.7
+ v(xdut.xbias.vbn_raw)=0.4 v(xdut.vbn)=0.4 v(xdut.xbias.hold)=0.3 v(xdut.xbias.nd)=0.3

.control
save all @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbias.xms1.nsg13_lv_nmos[ids]

* live operating point
op
let live = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let live_ua = live * 1e6
print live_ua
set live_text = "$&live"

* power-up
let stop = (ramp_us + 20) * 1e-6
let max_step = ramp_us * 2e-10
tran 1n $&stop 0 $&max_step uic
let live = $live_text
let ramp = ramp_us * 1e-6
let core = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]
let error = abs(core - live) / live
let last = length(core) - 1
let settled = core[last]
let startup_leak = @n.xdut.xbias.xms1.nsg13_lv_nmos[ids][last]
meas tran entered when error=0.02 fall=last
let settled_ua = settled * 1e6
let startup_leak_na = startup_leak * 1e9
print settled_ua startup_leak_na

* the figure exists only if the run ends at the live point
if live > 1e-6 and abs(settled - live) < 0.02 * live
  if entered > ramp
    let settle_us = (entered - ramp) * 1e6
  else
    let settle_us = 0
  end
  print settle_us
else
  echo "core current did not reach the live operating point"
end
.endc
