homodyne-pipe datasheet
=======================

homodyne-pipe is a third-order inverse-Chebyshev channel filter for the I or Q path of a zero-IF receiver on IHP SG13G2. It takes the mixer's output current, stays within 1 dB of its DC gain to 3.5 MHz, is 3 dB down at 5 MHz and rejects at least 25 dB from 13 MHz up. It runs from 1.08 V to 1.32 V over -40 C to 125 C and draws 1.05 mA at 1.2 V.

The filter works in current mode and is pseudo-differential: two matched halves share the bias and the trim code, and the output is (i_p - i_n)/2. In each half a current biquad (the pipe filter cell) sets the complex pole pair with C1 and C2. The high-pass current of C1 goes through a regulated low-impedance tap, is scaled by 1/13 and summed with the biquad's low-pass current, which places a pair of transmission zeros near 13 MHz without moving the poles. A degenerated PMOS mirror with C3 on its input adds the real pole and drives the output. A 3-bit code scales C1, C2 and C3 together and trims the -3 dB frequency for each process corner.

Pins
----

============  ==============  ==========================================================================
Pin           Direction       Description
============  ==============  ==========================================================================
in_p, in_n    current input   signal current from the mixer, 40 uA peak full scale, differential
out_p, out_n  current output  filtered current, DC current gain 0.5 (-6.34 dB typical), plus about 92 uA
                              DC each at tt, into the next stage (2 kOhm to vss in every testbench)
trim0..trim2  digital input   capacitor code, static, from the trim register
enable        digital input   high for operation, low powers the filter down (trim code kept)
vdd, vss      supply          1.08 V to 1.32 V
============  ==============  ==========================================================================

The trim register (``rtl/trim_register.sv``) holds the code:

===================  ==========  ====================================================
Port                 Direction   Description
===================  ==========  ====================================================
clock                input       rising edge
reset_n              input       asynchronous reset to code 3, active low
load                 input       loads data on a rising clock edge while high
data[2:0]            input       code to load
trim0, trim1, trim2  output      stored code, bit 0 on trim0, to the filter's pins
===================  ==========  ====================================================

It was taken through the kit's OpenROAD flow at a 20 ns clock, with slow and fast Liberty corners and a 5% derate (README, section Trim register).

Operating conditions
--------------------

================================  ==========================================================
Supply                            1.08 V to 1.32 V
Temperature                       -40 C to 125 C
Input                             Norton current source, 40 kOhm across the inputs
Load                              2 kOhm to vss on each output
Corners of the specification      tt (1.2 V, 27 C), slow (ss MOS, wcs passives, 1.08 V, -40 C),
                                  fast (ff MOS, bcs passives, 1.32 V, 125 C)
================================  ==========================================================

Trim
----

Every capacitor is C_nom x (0.800 + 0.0686 n) for the code n = trim0 + 2 trim1 + 4 trim2. The steps are equal in C, so the -3 dB frequency falls by 7.9% from code 0 to code 1 and by 5.4% from code 6 to code 7. The code is searched once per process corner at 1.2 V and 27 C on the extracted core (``make trim``) and stored in ``trim/codes.spice``. It is then held over supply and temperature.

========  =====  ==================  =========================  =========================
Corner    Code   Capacitor scale     -3 dB at the stored code   Range, code 0 to code 7
========  =====  ==================  =========================  =========================
slow      0      0.800               5.193 MHz                  5.193 to 3.219 MHz
tt        3      1.006               4.912 MHz                  6.195 to 3.855 MHz
fast      6      1.212               4.968 MHz                  7.532 to 4.705 MHz
========  =====  ==================  =========================  =========================

The figures are from the trim bench of the sign-off run (extracted core, 1.2 V, 27 C, commit 006f97a). The slow corner uses the lowest code, so the trim has no range left below it.

Characteristics
---------------

.. include:: figures.rst

The model rows compare the behavioural model with the transistors at the same corner (the model bench of the sign-off run at commit 006f97a, which also runs each corner at 1.08 V for the yield):

========================================  =========  ======  ======  ======
Figure                                    Limit      tt      slow    fast
========================================  =========  ======  ======  ======
model -3 dB against transistors, %        5          0.97    0.89    1.18
model yield at 1.08 V, 2000 samples, %    99         100.0   100.0   100.0
model DC gain, dB                                    -6.348  -6.284  -6.532
transistor DC gain, dB                               -6.349  -6.283  -6.534
model output noise, nA                               13.8    11.9    17.6
========================================  =========  ======  ======  ======

Frequency response
------------------

.. image:: plots/response.png

The plot shows the differential gain against its DC value on the extracted core at each corner's own supply and temperature, with its stored trim code, beside the ideal prototype: a third-order inverse Chebyshev with 32 dB of stopband attenuation, scaled to -3 dB at 5.0 MHz (``doc/plots.py``, from the ac runs of ``make plots``).

=============================================  ===============  =========================
Figure                                         Ideal            Extracted core, tt, 27 C
=============================================  ===============  =========================
-3 dB frequency                                5.00 MHz         4.91 MHz
passband deviation, 100 kHz to 3.5 MHz         0.41 dB          0.54 dB
least rejection, 13 to 100 MHz                 32.0 dB          31.9 dB
gain at 13 MHz, against DC                     -60.1 dB         -48.3 dB
DC current gain                                0 dB             -6.35 dB
=============================================  ===============  =========================

The ideal response has its zeros at 13.1 MHz. On the transistors the notch near 13 MHz is filled to -48.3 dB, and the least rejection from 13 MHz up is 31.9 dB at 22.4 MHz, which the tap's impedance in series with C1 sets. The transistor column comes from the ac run at tt, 27 C of the sign-off run at commit 006f97a. The step of 6.4% from code 3 to code 4 leaves the -3 dB frequency at tt 1.8% low at the stored code.

Linearity
---------

.. image:: plots/thd_level.png

THD against the peak level of one tone at 1 MHz and at 3.5 MHz, at the three corners on the extracted core, comes from ``make records`` (``doc/records.rst`` has the table). Each stage is class A, so the third harmonic grows about as the square of the level. The slow corner at -40 C carries the least current and is the worst. The full-scale figures of the sign-off run are in the table above (thd and thd_edge). The plot and the records were made on the third cut (commit 6ba3c93), before the MIM move, the power-down switches and the drawing of the bias and the pole mirror. ``make records`` was started again on commit 006f97a, but its thd_level runs at tt and slow had not finished after 30 minutes on a machine running five other simulation jobs, so the records were not rewritten. At fast the new run gave -63.2 dBc at 40 uA and -56.1 dBc at 60 uA, at 1 MHz.

Noise
-----

The output noise is integrated from 100 kHz to 5 MHz from .noise. Referred to the input, the noise bench divides each frequency's output density by the filter's gain before integrating, and the dynamic range is a 40 uA peak tone (28.3 uA rms) over that input-referred noise. The figures come from the noise bench of the sign-off run at commit 006f97a (extracted core).

================================  ======  ======  ======
Figure                            tt      slow    fast
================================  ======  ======  ======
output noise, nA rms              15.0    11.8    19.6
input-referred noise, nA rms      33.2    24.8    44.5
dynamic range, dB                 58.6    61.1    56.1
================================  ======  ======  ======

The DC current gain of 0.5 halves the signal and not every noise source, so the input-referred noise is more than twice the output noise. The noise bench also lists each device group's share of the output noise power. At fast, where the noise is highest, the largest shares are:

==========================================  ========  =======
Group                                       nA rms    share
==========================================  ========  =======
level servo lift sinks                      8.2       17.6%
PMOS sources into the gate nodes            7.4       14.2%
m2, the low-pass output devices             6.9       12.3%
pole mirror degeneration resistors          6.1       9.7%
pole mirror output devices                  5.9       9.0%
pole mirror diodes                          5.2       6.9%
m1                                          4.9       6.3%
shift resistors                             4.8       6.1%
PMOS sources into the input nodes           4.5       5.4%
==========================================  ========  =======

The shares of the rest lie below 5% each. m3 and its degeneration resistor give 0.3% and 0.5%, and the gate-side source's start-up units 2.2%. The 8 pF bypass capacitors short the shift resistors' noise above 0.66 MHz only, so the resistors keep 6.1% of the band's noise.

Offset
------

The mismatch bench prints each sample's differential output current at rest (the output offset) and the same divided by the sample's DC gain (the input-referred offset). The kit's mismatch models give:

========================================  ==============  ==============  ==============  ==============
Figure, sigma of 30 samples               slow, -40 C     slow, 125 C     tt, -40 C       tt, 125 C
========================================  ==============  ==============  ==============  ==============
output offset, uA                         0.47            0.57            0.56            0.67
input-referred offset, uA                 0.98            1.22            1.14            1.43
largest output offset, uA                 0.97            1.21            1.15            1.42
========================================  ==============  ==============  ==============  ==============

The slow columns come from the mismatch rows of the sign-off run at commit 006f97a, the tt columns from ``signoff sim signoff/homodyne_pipe.toml mismatch --corner tt --samples 30`` on the same circuits, all on the extracted core. The sigma at tt, 125 C is 3.4% of the 20 uA output peak. The filter has no offset trim.

Output interface and common mode
--------------------------------

Each output sources its standing current, the pole mirror's copy, besides the signal, and the next stage must sink it. It grows with temperature because the constant-gm bias raises every current when hot. From the operating bench on the schematic (``signoff sim signoff/homodyne_pipe.toml operating --corner tt,slow,fast --at temp=-40,27,125 --schematic``, p half):

=======  ===========  ===========  ===========
Corner   -40 C, uA    27 C, uA     125 C, uA
=======  ===========  ===========  ===========
tt       63           92           147
slow     52           76           123
fast     77           111          176
=======  ===========  ===========  ===========

The next stage must therefore sink up to 176 uA of standing current and 20 uA of signal peak (the 40 uA input at a gain of 0.5) at fast, 125 C, 52 uA at slow, -40 C, and hold each output below the compliance voltage in the table below. Every testbench loads each output with 2 kOhm to vss, where an output rests near 0.18 V at tt. The compliance bench holds both outputs at one voltage in place of the loads, steps it up by 10 mV from 0.2 V and reports the highest voltage at which the differential current gain at 10 kHz stays within 0.1 dB of its value into the loads (row compliance, at least 0.40 V). The copy's channel-length modulation sets the limit well before it leaves saturation. On the extracted core with the drawn pole mirror (``signoff sim signoff/homodyne_pipe.toml compliance --corner tt,slow,fast --at temp=-40,27,125``):

=======  ===========  ===========  ===========
Corner   -40 C, V     27 C, V      125 C, V
=======  ===========  ===========  ===========
tt       0.643        0.728        0.755
slow     0.556        0.641        0.669
fast     0.733        0.818        0.841
=======  ===========  ===========  ===========


The halves cancel in the differential output what they share, and the next stage must reject the rest as common mode. The supply_rejection bench puts 1 V of ripple on vdd with no input signal (``signoff sim signoff/homodyne_pipe.toml supply_rejection --corner tt,slow,fast``, extracted core), and the thd bench prints the second harmonic of one half's output current for the full-scale 1 MHz tone (sign-off run at commit 006f97a):

===============================================  ======  ======  ======
Figure                                           tt      slow    fast
===============================================  ======  ======  ======
common-mode output from vdd at 1 MHz, uA/mV      0.104   0.079   0.128
common-mode output from vdd at 100 kHz, uA/mV    0.023   0.033   0.028
differential output from vdd at 1 MHz, uA/V      0.49    0.78    0.51
HD2 of one half, 1 MHz, 40 uA peak, dBc          -32.2   -28.1   -37.0
===============================================  ======  ======  ======

Step response
-------------

The step bench drives a 20 uA differential step with a 1 ns edge through the Norton source once the filter has settled from power-up, and compares the differential output with the ideal prototype's step, computed from its poles and zeros (``signoff sim signoff/homodyne_pipe.toml step --corner tt,slow,fast``, extracted core):

=====================================  =======  ======  ======  ======
Figure                                 ideal    tt      slow    fast
=====================================  =======  ======  ======  ======
overshoot, %                           9.7      9.6     13.3    8.6
settling to 1% of the final, ns        297      270     399     220
settling to 0.1% of the final, ns      421      732     855     466
=====================================  =======  ======  ======  ======

The shift resistor and its 8 pF bypass capacitor form a doublet near 0.66 MHz inside the biquad loop, and its slow residue holds the 0.1% settling at tt and slow longer than the ideal's. Moving it above the band needs a larger bypass (more MIM) or a smaller shift resistor (more lift current), so it stays (doc/design_review.rst, L2).

Power-down
----------

A low level on enable switches off every branch of the filter. The trim pins and the trim bank's buffers are not affected, so the code is kept. The bias block derives enable_bar with a small CMOS inverter. Each switch holds a bias line or a floating node at the rail that turns its devices off, and only the tap's replica legs, which are self-biased from vdd, carry a switch in series.

===================  ===============  ===================================  ==========================================
Device               Cell             Node                                 Purpose with enable low
===================  ===============  ===================================  ==========================================
xmoff_vbp            constant_gm_bias vbp to vdd                           every PMOS source off
xmoff_vbn            constant_gm_bias vbn to vss                           every NMOS sink off
xmoff_vcg            constant_gm_bias vcg to vss                           m3 off, servo cascode blocked
xmoff_vlift          constant_gm_bias vlift to vss                         servo capacitor emptied, lift sinks off
xmoff_gate_p, _n     constant_gm_bias gate_p, gate_n to vss                followers off
xmoff_sense          constant_gm_bias start-up sense node to vss           no kick while off
xmstart_pullup_a     constant_gm_bias gate on enable_bar                   start-up pull-up opened
xmoff_shift_p, _n    biquad           shift_p, shift_n to vss              m1 and m2 off
xmreplica_switch     summing_mirror   in series with the replica resistor  replica legs cut
xmoff_loop_gate      summing_mirror   loop_gate to vss                     loop devices off
xmoff_mirror_p, _n   summing_mirror   mirror_p, mirror_n to vdd            tap input pair and copy off
xmoff_sum_p, _n      pole_mirror      sum_p, sum_n to vdd                  pole pair at zero vsg
===================  ===============  ===================================  ==========================================

Note that the gates of m1 and m2 need their own pull-downs, because the 8 pF bypass capacitor holds them at the working level long after the follower has turned off.

When enable rises with vdd up, the start-up kicks the core as at power-up. vbn and vcg recharge through their 100 kOhm filters (about 1.1 us), the gate nodes charge from vbp, and the level servo pumps vlift up from zero once vcg opens its cascode. vlift is emptied while off so that every wake-up starts from the same state. A floating vlift would hold for a short power-down but drift to vss through junction leakage over a long one.

The off_current bench powers the filter up with enable high, pulls the enable rail low at 12 us and averages the supply and output currents from 38 us to 40 us. The wake_up bench powers up with enable low, applies a 10 uA peak 1 MHz tone throughout and raises the enable rail at 4 us with a 1 ns edge through the 1 kOhm pin resistor. Its figure is the time from that edge until the amplitude over every one-period window stays within 0.1 dB of the amplitude 14 us after the edge. Both run in the sign-off run on the extracted core (commit 006f97a).

=============================  ========  ========  ========  ========  ========  ========  ========
Figure                         tt -40 C  tt 27 C   tt 125 C  slow -40  slow 125  fast -40  fast 125
=============================  ========  ========  ========  ========  ========  ========  ========
supply current off, uA         0.21      0.42      7.0       0.16      2.5       0.33      18.6
larger output current off, uA  0.00004   0.0003    0.034     0.00001   0.018     0.0002    0.084
wake-up, us                    3.85                3.80      3.35      4.35      3.30      3.80
=============================  ========  ========  ========  ========  ========  ========  ========

The off current is held to 1 uA at tt, 27 C and at slow, -40 C. At 125 C it is set by the subthreshold leakage of the wide devices and exceeds 1 uA at every corner, and at fast it read 1.14 uA already at 27 C (``signoff sim signoff/homodyne_pipe.toml off_current --corner fast``, extracted core with the bias and the pole mirror as schematics, before they were drawn), so no row holds it there. The figures include the 10 GOhm that the simulator options place from every node to ground, which adds 0.17 uA at tt, 27 C (0.25 uA in the same deck without rshunt). The output current is held to 0.1 uA and the wake-up to 5 us at every corner at -40 C and 125 C. The output current at fast, 125 C is the leakage of the 108 um output PMOS at zero vsg. The summing nodes' pull-ups are 2 um wide, because a minimum device could not hold the node against m2's leakage there and let each output carry 0.54 uA (W2 of ``doc/design_review.rst``). From enable rising, hp reaches 1.26 V at fast, 125 C and 1.16 V at tt, 125 C, within the supply, because the shift and loop-gate pull-downs hold it near vss while off (the wake_up deck with hp saved, run through ``signoff sim`` outside the configuration at those two corners). The tone source keeps driving through power-down, as a mixer left running would, and the input nodes then sit within 20 mV of vss. With enable high the ac rows move by at most 0.022 MHz and 0.04 dB against the filter without the switches, and the supply current, noise and start-up figures are unchanged (ac at tt, slow and fast, supply, noise, startup and startup_fast at tt, extracted core, before the bias and the pole mirror were drawn).

Behavioural model
-----------------

The model (``model/``) describes one half by its node equations and averages the two halves:

* input node: (gm3 + gds3 + g_in + s C_in + s C_s / (1 + s t_s)) v_in + i_C1 + (gm1(s) - gds3) v_gate = i_in
* gate node: (gds3 + g_gate + s C2) v_gate - (gm3 + gds3) v_in = 0
* C1 branch into the tap: i_C1 = s C1 v_in / (1 + s C1 (r_hp + s l_hp))
* summing node: alpha gm1(s) v_gate + k i_C1, into the pole mirror beta g_d / (g_d + g_sum + s (C3 + C_sum))

gm1(s) is m1's transconductance from the gate node through the follower and the bypassed shift resistor, gm1 (1 + s t_z)/(1 + s a + s^2 b). m3 and its degeneration resistor r count as one device between the gate and input nodes, so gm3 and gds3 are each m3's own divided by 1 + (gm + gmb + gds) r. The term s C_s / (1 + s t_s) is the input node's path through m1's drain-gate capacitance into the shift node, which m1 returns as current until the bypass capacitor shorts the shift resistor. It adds about 3.2 pF below 0.5 MHz and 10 uS above at tt, and is read from the input node's admittance at 10 kHz and at 5 MHz.

The parameters come from block benches at the same corner: the biquad with its bias driven at the input node and at the gate node (both reach their sources through 1 F, so the biquad's own loop sets their rest levels, and vlift is held for AC through 1 F because the level servo runs open loop with the gate nodes held), the tap driven at hp, the pole mirror driven at the summing node, and the trim bank at the stored code with its nodes held at the filter's rest levels. m3's conductances and the drain conductances on the summing node come from the device operating points of the whole filter at rest, and m3's resistor from its drop there. The same command also simulates that filter for the transistor -3 dB frequency.

The output noise sums the drain noise of each signal-path device at rest (PSP's thermal and flicker densities), the resistors that degenerate m3 and the pole mirror, and the source resistance, each through its transfer to the output. With g = gm + gmb + gds of m3, its drain noise reaches the nodes divided by 1 + g r and its resistor's noise current multiplied by g r / (1 + g r). It leaves out the shift resistors, the lift sinks and the tap's pull-up and loop devices, so it reads about 5% low (13.9 nA against 14.7 nA at tt).

The yield draws each half's parameters from relative spreads that 16 fixed-seed mismatch runs of the block benches give, with the kit's mismatch models. A block run has its own bias, so the bias's share of a spread, which is common to both halves in the filter, is drawn for each half on its own.

Layout
------

.. image:: plots/layout_homodyne_pipe.png
   :width: 60%

The whole filter is one drawn cell of 790.7 x 624.6 um (493,892 um2). ``layout/draw_core.py`` draws the five blocks, each DRC clean and LVS matched in its own configuration, and ``layout/draw_top.py`` places them, the trim bank on the left and the other four in a column on the right (the pole mirror and the bias side by side at the bottom, the biquad above them and the summing mirror on top), and joins their Metal3 pin straps by Metal4 links to one Metal3 trunk a net in the channel between them. Every pin of the filter is on its trunk at the bottom edge. The top cell is DRC clean, matches LVS (242 devices, 10 pins) and is extracted whole with the wires between the blocks (11.9 pF of wiring in all), in ``signoff/whole_filter.toml``.

==================  ===============  ==========  ==========
Cell                Size, um         Area, um2   MIM, um2
==================  ===============  ==========  ==========
constant_gm_bias    104.4 x 179.9    18,781      0
biquad              151.8 x 300.7    45,646      10,658
summing_mirror      77.4 x 127.9     9,890       0
pole_mirror         31.2 x 70.3      2,194       0
trim_bank           590.9 x 605.5    357,790     159,426
homodyne_pipe       790.7 x 624.6    493,892     170,084
==================  ===============  ==========  ==========

The kit recommends at most 174,800 um2 of MIM on a chip (MIM.gR), and the top cell's DRC holds one path to it. An I and Q pair holds 340,168 um2, 1.95 times the recommendation. The bias filters, the servo capacitor and the tap's holding capacitors are MOS capacitors for that reason, and only the filter capacitors and the bypass capacitors are MIM.

Changes from the 1.8 V original
-------------------------------

The design follows the current biquad pipe filter and the zeros by current summing of "Efficient Design of Linear High-Frequency Filters" (Chapters II and III), whose third-order inverse-Chebyshev prototype ran from 1.8 V in a 0.18 um CMOS process.

============================  =====================================================================
Change                        Reason
============================  =====================================================================
1.08 V to 1.32 V supply       the receiver's core supply on SG13G2. Stacked cascodes do not fit, so
                              mirror accuracy comes from device length and matched drain voltages
SG13G2 sg13_lv devices,       the process of the receiver, with its own corners, mismatch models and
rppd, cap_cmim                capacitors
3-bit capacitor trim          C1, C2 and C3 and the gm of the biquad move with process by more than
                              the 8% that the -3 dB frequency may move. One code per process corner
                              scales all three capacitors, which keeps Q and the zeros in place
pseudo-differential halves    two matched single-ended halves with a shared bias cancel the even
                              harmonics. A single-ended chain gave about -27 dBc of THD at tt, and
                              more current could not close it within 1.1 mA
regulated tap                 a plain diode at the high-pass node leaves 1/gm in series with C1 and
                              fills the notch (21 dB at 1 kOhm). A common-gate loop holds the tap
                              below 200 ohm to 30 MHz
gate-node reference           a level servo holds the gate nodes near vdd minus the PMOS sources'
                              headroom at every corner and temperature, so m3 stays saturated hot
DC current gain of 0.5        m2 and the pole mirror carry half of m1's current. m1 can then carry
                              190 uA, which the THD limit at the slow corner needs, within 1.1 mA
m3 degenerated by rppd        C1 follows gm3, so halving gm3 with a 0.47 kOhm resistor (gm r about 1)
                              brings the trim bank within the kit's recommended MIM on a chip. The
                              gate-side source runs at a quarter of the unit density to give the
                              resistor's drop room in the stack
MOS holding capacitors        one path must hold its MIM within the kit's recommended 174,800 um2
                              on a chip, so the bias filters, the servo capacitor and the tap's
                              holding capacitors are MOS, and only C1, C2, C3 and the bypass
                              capacitors are MIM
enable pin                    the receiver powers the path down between uses. Every branch is
                              switched off, the trim code is kept, and the tone is back within
                              0.1 dB 5 us after enable rises
============================  =====================================================================

Open items
----------

``signoff/pending`` lists what is not met. The stretch row im3 misses at the slow corner (-36.6 dBc against -45 dBc), because the class-A tap's input cuts off on the two blockers' peaks. At the crossings of the ranges the -3 dB frequency reads 4.596 MHz at ss MOS with bcs passives, 1.08 V, 125 C, 0.004 MHz below the specification's 4.6 MHz there, and 4.610 MHz at ff MOS with wcs passives, 1.08 V, 125 C, against the 4.75 MHz that the crossings are held to, and the DC gain reads -6.680 dB at ff MOS with bcs passives, 1.08 V, 125 C, 0.34 dB below typical (``doc/crossings.rst``). The gate-side source's start-up units keep less than 0.1 V of vds - vdsat at 125 C (T5 of ``doc/design_review.rst``). The off current exceeds 1 uA at 125 C at every corner and at fast, 27 C, where no row holds it.
