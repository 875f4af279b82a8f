* ---------------------------------------------------------------------------
* olibuf_core.spice  Analog macro: blocks and wire loads
* ---------------------------------------------------------------------------

.subckt olibuf_core AVDD AVSS IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

Xctl   AVDD AVSS EN_BIAS EN_AMP PRE CLOSE enb enb_n ena ena_n pch pch_n cls cls_n
+      olibuf_ctl
Xbias  AVDD AVSS IBIAS enb enb_n ena ena_n iotap iotan iosp iosn idetp idetn
+      olibuf_bias
Xota   AVDD AVSS IN INN GN X GP iotap iotan ena ena_n
+      olibuf_ota
Xout   AVDD AVSS OUT GN GP X sw1 sw2 iosp iosn ena ena_n G
+      olibuf_outstage
Xpass  AVDD OUT G
+      olibuf_pass
Xdet   AVDD AVSS IN sw1 sw1_n sw2 sw2_n idetp idetn enb enb_n
+      olibuf_r2rdet
Xpre   AVDD AVSS X OUT INN pch pch_n cls cls_n ena ena_n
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

.ends olibuf_core
