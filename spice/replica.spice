* =============================================================================
* replica.spice                output buffer, tree and receiver copies
* =============================================================================

.subckt replica in_p in_n fb_p fb_n fbmon_p fbmon_n vbt vcc dvdd gnd

* -----------------------------------------------------------------------------
* half-size output buffer copy and host load
* -----------------------------------------------------------------------------
* The output stage is half of outbuf's into half its load, and the predriver
* drives half the output pair, so both stages keep outbuf's time constants.
Xin_p       in_p       gnd        cparasitic C=5f
Xin_n       in_n       gnd        cparasitic C=5f

* predriver, 2.0 kohm / 2 at two 0.21 mA tails
Xdrive_rp   vcc        drive_n    gnd        rppd   w=0.5e-6  l=3.69e-6  m=2 b=0
Xdrive_rn   vcc        drive_p    gnd        rppd   w=0.5e-6  l=3.69e-6  m=2 b=0
Xdrive_qp   drive_n    in_p       tail_drive gnd    npn13G2   Nx=1
Xdrive_qn   drive_p    in_n       tail_drive gnd    npn13G2   Nx=1
Xdrive_qt   tail_drive vbt        degen_drive gnd   npn13G2   Nx=2
Xdrive_re   degen_drive gnd       gnd        rppd   w=0.5e-6  l=1.67e-6  m=2 b=0
Xdrive_cp   drive_p    gnd        cparasitic C=5f
Xdrive_cn   drive_n    gnd        cparasitic C=5f

* output stage, five of the ten outbuf slices
Xroot_rp    vcc        root_n     gnd        rppd   w=0.5e-6  l=3.49e-6  m=5 b=0
Xroot_rn    vcc        root_p     gnd        rppd   w=0.5e-6  l=3.49e-6  m=5 b=0
Xroot_qp    root_n     drive_p    tail_root  gnd    npn13G2   Nx=1
Xroot_qn    root_p     drive_n    tail_root  gnd    npn13G2   Nx=1
Xroot_qt    tail_root  vbt        degen_root gnd    npn13G2   Nx=5
Xroot_re    degen_root gnd        gnd        rppd   w=0.5e-6  l=1.59e-6  m=5 b=0
Xroot_cp    root_p     gnd        cparasitic C=5f
Xroot_cn    root_n     gnd        cparasitic C=5f

* 71 fF a side: half of the 150 fF host load, less half the tree model input
Xhost_p     root_p     gnd        cap_cmim   w=6.9e-6 l=6.9e-6 m=1
Xhost_n     root_n     gnd        cap_cmim   w=6.9e-6 l=6.9e-6 m=1

* -----------------------------------------------------------------------------
* clock tree and output path
* -----------------------------------------------------------------------------
Xtree       root_p     root_n     pin_p      pin_n      vbt vcc gnd replica_tree

* -----------------------------------------------------------------------------
* receiver copy
* -----------------------------------------------------------------------------
* Only the pd and monitor branches run. The line and divider tails sit at gnd
* and their loads are left out, which moves fb by about 1 ps through the lost
* kick-back on the shared input stage.
Xrx         pin_p      pin_n
+           line_p     line_n     fb_p       fb_n
+           div_p      div_n      fbmon_p    fbmon_n
+           vbt        gnd        vbt        gnd        vbt        vcc gnd rx

.ends replica
