==========================================
Bias generator: start-up leakage and vth
==========================================

1 Failure
=========

With every block bench fed from the bias block, a 50 mV step of its supply
moved vth by 1.47 mV at the fast corner, which is one LSB on the 4 pF
integrator (1.4 mV). The threshold then follows the ripple with the 2.5 us
time constant of its filter, and each decision sees a different part of it.

2 Cause
=======

Two terms, found one at a time in a copy of the channel whose supply was
stepped block by block:

- The start-up pull-down XS1 (0.5u/1u) leaked 5.2 nA into pg at ff and 70 C
  with its gate at 12 mV, because the long NMOS of the kit has a low
  threshold. The leak rose by 0.27 nA per 50 mV of supply, and since it
  bypasses the degenerated branch it moved the core current by about
  0.1 %.
- The vth unit XPV had no cascode, so its own drain conductance moved its
  current by 0.1 % per 50 mV.

3 Fix
=====

XS1 is a minimum-length device (0.3u/0.13u), which leaks 0.34 nA under the
same conditions. XPV is cascoded by XPVC, whose gate vcp comes from a long
PMOS diode (XPCB) fed by one core unit (XNCB). The vth step at the fast
corner fell from 1.47 mV to 0.59 mV per 50 mV. Start-up still settles at
every corner (startup bench, samples 0, 1.6 to 11.8 us).

The remaining 0.59 mV is the core's own supply sensitivity. A cascode on
XP1 was tried and gained only 0.1 mV, because its gate bias moved with the
drain of XNCB, so it was left out.
