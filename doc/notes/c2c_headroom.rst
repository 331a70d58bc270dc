.. ===========================================================================
.. c2c_headroom.rst           first c2c starved at 1.14 V
.. ===========================================================================

First c2c starved at 1.14 V
===========================

The first CML-to-CMOS converter was a complementary self-biased amplifier
with four devices stacked on the 1.2 V rail. At 1.14 to 1.26 V it ran on 1 to
14 uA and failed at 0.95 V input common mode (schematic, development c2c
runs). It is now an NMOS pair with an rppd tail and a PMOS mirror, followed
by two inverters, and passes a 400 MHz, 150 mV input with 49 to 53% duty
over 0.50 to 0.95 V common mode at every corner run.
