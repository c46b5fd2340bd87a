homodyne-pipe bias start-up from a 10 ms supply ramp
.param ramp_us = 10000
.param max_step_ns = 1000
.include startup_body.spice
.end
