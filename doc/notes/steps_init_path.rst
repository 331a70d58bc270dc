.. ===========================================================================
.. steps_init_path.rst        steps bench without the OSDI models
.. ===========================================================================

Steps bench without the OSDI models
===================================

A development run of ``benches/steps.py`` with ``--init`` given as a path
relative to the project stopped at once with "Unable to find definition of
model xbias.xr1:res_rppd". ngspice runs in the probe's own folder, so the
relative ``SPICE_USERINIT_DIR`` named no folder, no ``.spiceinit`` was read,
and the r3_cmc and PSP OSDI models were never loaded. The bench now turns
the path into an absolute one before it starts ngspice.
