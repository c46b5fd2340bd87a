homodyne-pipe bias start-up from a 1 us supply ramp
.param ramp_us = 1
.param max_step_ns = 1
.include startup_body.spice
.end
