* stored trim code for each corner skew (-1 slow, 0 typical, +1 fast)
* The codes below were chosen by hand from the first-cut ac runs and are not yet the output of a
* search; trim_code can be overridden with a .param of its own after this file.
.param trim_code_slow = 0
.param trim_code_typical = 3
.param trim_code_fast = 7
.param trim_code = {skew < -0.5 ? trim_code_slow : (skew > 0.5 ? trim_code_fast : trim_code_typical)}
.param trim_b0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_b1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_b2 = {floor(trim_code / 4)}
