* The drawn cores' route R and L to each pin, from their GDS (make routes). The
* IF buffer's routes come with the mixer, because every bench that drives the
* buffer includes this file.
.include ../build/routes/mixer_core.sp
.include ../build/routes/ifbuf_core.sp

* The frozen-quad noise bench builds its own RF path with this balun.
.param rf_balun_l=160p
.param lo_balun_l=50p

.subckt mixer vcc gnd rf lo ifp ifn vbm vblo
xrfbal rf rfp rfn rfct gnd balun l={rf_balun_l}
xlobal lo lop lon loct gnd balun l={lo_balun_l}
xcore vcc gnd rf rfp rfn rfct lo lop lon loct ifp ifn vbm vblo mixer_core_routed
.ends mixer
