.. ===========================================================================
.. pin_driver_vbc.rst         tree pin driver forward base-collector bias
.. ===========================================================================

Tree pin driver forward base to collector
=========================================

The pin driver at the end of the tree model has its loads under a 500 ohm
common resistor, which places its output at ckin's common mode
(vcc - 0.3 V). Its inputs come from a tree stage whose high level sits at
vcc, so the pair is forward biased base to collector by its swing plus the
0.15 V common drop. At the fast process, 110 C and 2.375 V this is 0.46 V
in the replica's tree model and 0.44 V in the host tree, against 0.38 V
(its 334 mV swing plus 15%) that the base-collector rule allows for a
switching pair (schematic, development run ``path.sp`` at that crossing in
the receiver and replica run folder). It is not fixed yet. Feeding the pin
driver from a stage with its own common-mode drop would remove the excess.
