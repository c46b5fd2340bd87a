homodyne-pipe bias start-up from a 10 ms supply ramp
.param ramp_us = 10000
.include startup_body.spice
.end
