.include ../circuit/homodyne_pipe.spice
.include ../trim/codes.spice
.include fixture.spice
.option method=gear reltol=1e-4
.csparam ramp_us = {ramp_us}
.csparam max_step_ns = {max_step_ns}
.csparam supply = {vdd}

vdd vdd 0 pwl(0 0 1u {vdd})
iin in_n in_p dc 0

.control
* live operating point, from a 1 us supply ramp
* an operating-point analysis finds no solution on the extracted core at -40 c and falls back to
* a transient one that settles in the zero-current state, so a short power-up stands in for it
tran 5n 20u 0 5n uic
let last = length(time) - 1
* the core current is read as its drop across xrcore (ns), since the drawn bias keeps no device names
let live = v(xdut.xbias.ns)[last]
let live_mv = live * 1e3
let live_gate = v(xdut.gate_p)[last]
print live_mv live_gate
set live_text = "$&live"
set live_gate_text = "$&live_gate"

* power-up over the deck's ramp
let stop = (ramp_us + 20) * 1e-6
let max_step = max_step_ns * 1e-9
let ramp_end = ramp_us * 1e-6
alter @vdd[pwl] = [ 0 0 $&ramp_end $&supply ]
tran 1n $&stop 0 $&max_step uic
let live = $live_text
let ramp = ramp_us * 1e-6
let core = v(xdut.xbias.ns)
let error = abs(core - live) / live
let last = length(core) - 1
let settled = core[last]
meas tran entered when error=0.02 fall=last
let gate_error = abs(v(xdut.gate_p) - $live_gate_text)
meas tran gate_entered when gate_error=0.01 fall=last
let settled_mv = settled * 1e3
print settled_mv

* the figure exists only if the run ends at the live point
if live > 0.01 and abs(settled - live) < 0.02 * live
  if entered > ramp
    let settle_us = (entered - ramp) * 1e6
  else
    let settle_us = 0
  end
  print settle_us
  if abs(v(xdut.gate_p)[last] - $live_gate_text) < 0.01
    if gate_entered > ramp
      let gate_settle_us = (gate_entered - ramp) * 1e6
    else
      let gate_settle_us = 0
    end
    print gate_settle_us
  else
    echo "gate node did not reach its live operating point"
  end
else
  echo "core current did not reach the live operating point"
end
.endc
