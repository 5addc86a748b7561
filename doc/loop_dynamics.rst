Loop dynamics
=============

KEET's loop is sampled once a drive period. The integrator turns the detector current into a ramp of its output, the sample strobe (0 to 45 degrees) copies the filtered output onto the 2 pF sample capacitor, and the transfer strobe (180 to 225 degrees) shares that charge with the 0.5 pF vctrl capacitor. The VCO therefore sees a new control level half a drive period after each sample, and its frequency error reaches the integrator through the bridge and the detector.

The sampled loop
----------------

Take x as the frequency error expressed as a vctrl offset, o as the integrator output, h as the sample capacitor and n as the drive period. With the filter and the detector taken as ideal, one drive period gives

.. math::

   o_{n+1} = o_n - \frac{g}{c} \, \frac{x_{n-1} + x_n}{2}, \qquad
   x_n = (1 - c) \, x_{n-1} + c \, o_n

where c = 0.8 is the charge share of the transfer (sample capacitor four times the vctrl capacitor) and g is the gain per drive period,

.. math::

   g = c \, \frac{K_d K_{vco}}{C_{int} \, f_0 \, 4 f_0}

with K_d the detector gain per unit fractional frequency error and K_vco the VCO gain. The half-period term comes from the transfer at 180 degrees, so every drive period integrates half the old and half the new control level. The characteristic polynomial is

.. math::

   z^2 - \left(2 - c - \frac{g}{2}\right) z + \left(1 - c + \frac{g}{2}\right) = 0

Its poles are a complex pair of magnitude (1 - c + g/2)^(1/2). At g = 0.59 they sit at 0.70 and 50 degrees, so the loop rings with a cycle of about seven drive periods. They meet on the real axis at g = 0.203, as a double pole at 0.55. Below that one pole moves towards 1 and the loop slows down.

The full model (tools/loop_dynamics.py) steps the same period in 2000 parts. It adds the 320 ns filter ahead of the sampler, the charge share of 8 pF and 2 pF as the sample strobe closes and the 400 ns that the sample capacitor then takes to follow, and the bridge's group delay at f0 (2Q/omega_0 for Q = 1/3, 0.106 of a drive period) as a first-order lag of the detected error. Settling is counted from a step of 50 percent to 0.1 percent.

======  =====  ======  ===========  ==================
corner  gain   pole    angle (deg)  periods to 0.1 %
======  =====  ======  ===========  ==================
tt      0.20   0.591   11.1         12
tt      0.25   0.614   21.7         13
tt      0.30   0.635   28.2         14
tt      0.35   0.656   33.1         14
tt      0.59   0.747   48.0         20
ss      0.20   0.570   7.6          13
ss      0.25   0.592   20.8         13
ss      0.30   0.614   28.0         11
ss      0.35   0.635   33.2         13
ss      0.59   0.727   49.0         19
ff      0.20   0.628   14.7         15
ff      0.25   0.650   22.8         13
ff      0.30   0.671   28.4         16
ff      0.35   0.692   32.7         17
ff      0.59   0.783   46.2         25
======  =====  ======  ===========  ==================

The table is printed by ``python3 tools/loop_dynamics.py``, with drive periods of 4.22, 6.64 and 2.25 us at tt, ss and ff.

Against the transistors
-----------------------

The lock runs of the CI rehearsal of commit abe57b0 (schematic, keet_cb extracted, Cint 10 pF, gain 0.592, 0.572 and 0.553 a drive period) ring with successive peaks of the drive-period frequency falling by 0.35, 0.30 and 0.41 a half cycle at tt, ss and ff, over half cycles of about four drive periods. That is a pole of 0.765, 0.74 and 0.81 at 45 to 46 degrees, where the model gives 0.747, 0.72 and 0.77 at 44 to 48 degrees. The model is slightly optimistic, so the transistors carry a little more delay than it holds.

Choice of gain
--------------

Gains from 0.2 to 0.35 settle within 11 to 17 drive periods at every corner, against 19 to 25 at 0.59, and the broad optimum lies near 0.25 to 0.3. Cint is therefore 20 pF, twice the first cut, which gives 0.296 at tt (signoff sim of bench loopgain at tt_1v20_27C, schematic with keet_cb extracted). The project's loop_gain row holds the gain between 0.2 and 0.35 at every corner.
