homodyne-pipe bias start-up from a 10 us supply ramp
.param ramp_us = 10
.param max_step_ns = 5
.include startup_body.spice
.end
