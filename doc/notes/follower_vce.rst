.. ===========================================================================
.. follower_vce.rst           follower tail over the model's Vce limit
.. ===========================================================================

Follower tail over the model's Vce limit
========================================

The tails under the clock followers of ``cml_ff`` reached 1.655 V Vce at the
fast process, 110 C and 2.625 V, above the 1.6 V limit of the kit's model
card (schematic, development operating-point runs). A unit rppd in series
with each tail's collector brings it to 1.435 V.
