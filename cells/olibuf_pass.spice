* ---------------------------------------------------------------------------
* olibuf_pass.spice  Sourcing pass device MPCS
* ---------------------------------------------------------------------------

.subckt olibuf_pass AVDD OUT G
* 2.25 mA at Vsd 0.3 V with G near 0.45 V on ss_cold. L 0.18 rather than
* 0.25 for gm per area. With G at AVDD in power-down it leaks about 70 nA at
* ff_hot, inside the 1 uA budget (L 0.15 leaks microamperes).
XMPCS  OUT G AVDD AVDD sky130_fd_pr__pfet_01v8 W=448 L=0.18 nf=64
+      ad=129.9 as=129.9 pd=933.1 ps=933.1
.ends olibuf_pass

