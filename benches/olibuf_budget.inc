* ---------------------------------------------------------------------------
* olibuf_budget.inc  olibuf_core with one AVDD pin a block
* ---------------------------------------------------------------------------
* The same instances and wire loads as olibuf_core, with each block's AVDD
* brought out on its own pin so that a bench can take the quiescent current
* block by block. tests/test_open_netlist.py checks that joining the pins
* gives olibuf_core back. AVDD itself carries the wire loads.

.subckt olibuf_budget AVDD AVSS IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE
+ AVDD_ctl AVDD_bias AVDD_ota AVDD_out AVDD_pass AVDD_det AVDD_pre

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

Xctl   AVDD_ctl AVSS EN_BIAS EN_AMP PRE CLOSE enb enb_n ena ena_n pch pch_n cls cls_n
+      olibuf_ctl
Xbias  AVDD_bias AVSS IBIAS enb enb_n ena ena_n iotap iotan iosp iosn idetp idetn
+      olibuf_bias
Xota   AVDD_ota AVSS IN INN GN X GP iotap iotan ena ena_n
+      olibuf_ota
Xout   AVDD_out AVSS OUT GN GP X sw1 sw2 iosp iosn ena ena_n G
+      olibuf_outstage
Xpass  AVDD_pass OUT G
+      olibuf_pass
Xdet   AVDD_det AVSS IN sw1 sw1_n sw2 sw2_n idetp idetn enb enb_n
+      olibuf_r2rdet
Xpre   AVDD_pre AVSS X OUT INN pch pch_n cls cls_n ena ena_n
+      olibuf_precharge

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* The drawn blocks (outstage, pass and detectors) bring their own wiring in
* their extracted netlists, and the lines that join two of them (G and the
* SW lines) are abutments, so only nets that reach an undrawn block are
* loaded here.
* Routing estimate at about 0.1 fF/um on metal 2 and 3 for a macro of about
* 300 um a side: signal lines of 100 to 200 um, OUT and AVDD straps of 300 um.

Cw_in     IN     AVSS  20f
Cw_out    OUT    AVSS  40f
Cw_inn    INN    AVSS  15f
Cw_gn     GN     AVSS  10f
Cw_gp     GP     AVSS  10f
Cw_x      X      AVSS  15f
Cw_enb    enb    AVSS  15f
Cw_enbn   enb_n  AVSS  15f
Cw_ena    ena    AVSS  20f
Cw_enan   ena_n  AVSS  20f
Cw_pch    pch    AVSS  10f
Cw_pchn   pch_n  AVSS  10f
Cw_cls    cls    AVSS  10f
Cw_clsn   cls_n  AVSS  10f
Cw_iotap  iotap  AVSS  15f
Cw_iotan  iotan  AVSS  15f
Cw_iosp   iosp   AVSS  15f
Cw_iosn   iosn   AVSS  15f
Cw_idetp  idetp  AVSS  15f
Cw_idetn  idetn  AVSS  15f

.ends olibuf_budget
