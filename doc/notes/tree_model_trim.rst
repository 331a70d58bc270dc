.. ===========================================================================
.. tree_model_trim.rst        re-sized tree model faster than the host tree
.. ===========================================================================

Re-sized tree model faster than the host tree
=============================================

On the 0.21 mA unit with 2.0 kohm loads and the planned 25 fF MIM, the
replica's tree model ran 20 ps faster than before, and the time from ckin to
the end of the host path moved from -8.4 to +14.8 ps at the typical corner
(schematic, open-loop development runs ``path.sp`` in the receiver and
replica run folder). The host path keeps the old sizes (``host_tree``), so
the whole shift shows as residual. The MIM is trimmed to 26 fF
(4.17 um square), where the model stays faster than the host tree by 4.6,
2.1 and 5.4 ps at the typical, slow and fast corners, so it is never the
slower of the two and the residual keeps the sign that leaves room at slow.
