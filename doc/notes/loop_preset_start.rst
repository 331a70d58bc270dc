.. ===========================================================================
.. loop_preset_start.rst      loop run from preset bias voltages fails
.. ===========================================================================

Loop run from preset bias voltages fails
========================================

A loop run that starts with the bias cell's node voltages preset (``.ic``
with ``uic``) stops at its first time points, so the loop bench still starts
from a supply ramp (schematic, typical corner, development runs of
``benches/loop.sp``). The presets were the ten nodes of the bias cell at the
end of a 75 ns loop run from power-up.

The cases tried are listed below.

============================================  =====================================
Start                                         Result
============================================  =====================================
rails at their value, no presets              time step too small at 1 ps in the
                                              bias replica (``xbias.xq7``)
rails at their value, bias nodes preset       time step too small at the first
                                              time point (``xbias.xq1``), NaN in
                                              the HBT temperature limiting
rails ramped over 1 or 2 ns, bias nodes or    the same failure at the first time
only vbt and the control node preset          point
rails at their value, every one of the 2852   KLU refuses an ``.ic`` on a node
named nodes preset from a 45 ns run           with no matrix entry; with SPARSE
                                              the run stops at 0.26 ns in the CML
                                              divider's level shifter
rails at their value, operating point with    dynamic and true gmin stepping and
the bias nodes as ``.nodeset`` and            source stepping fail on singular
``rshunt=1e12``, as the settling run starts   matrices in the unused line stages
                                              (``xline.xstage28_2.degen``) and the
                                              interpolator (``xinterp.xeven12``)
============================================  =====================================

With ``uic`` every node that is not preset starts at zero. A preset vbt
turns on about a hundred tails whose emitters and collectors still sit at
zero, and rails at their value forward-bias every junction whose nodes are
not preset. A full preset fails on the 5362 internal nodes of rppd,
npn13G2 and the PSP devices, which ``.ic`` cannot name, and on the HBT
thermal nodes, which the first time point pulls back to zero.

The runs therefore ramp both rails over 20 ns, as the loop bench did
before. vbt reaches 1.01 V at 40 ns and settles at 45 ns, and lclk starts at
about 38 ns. A 10 ns ramp also ran at typical, with vbt settled at 35 ns
and lclk starting at 31 ns, but it has not been run at the other corners,
so the bench kept 20 ns. On the re-sized blocks a 10 ns ramp stops in the
bias cell unless the input clock is held while the bias starts, and the bench
now ramps over 10 ns with the clock held to 20 ns (note "Loop start on a
10 ns supply ramp").
