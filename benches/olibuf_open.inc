* ---------------------------------------------------------------------------
* olibuf_open.inc  olibuf_core with its loops brought out
* ---------------------------------------------------------------------------
* The same instances and wire loads as olibuf_core. The OTA's inverting
* input (inn_ota, inn_pre), the gate of MPCS (g_pass, g_drive) and the
* detector outputs (dsw*, driving the output stage's sw*) are split into
* pairs so that a bench can break the global loop, the local loop or the
* hand-off control. tests/test_open_netlist.py checks that joining the
* pairs gives olibuf_core back.

.subckt olibuf_open AVDD AVSS IN OUT IBIAS EN_BIAS EN_AMP PRE CLOSE
+ inn_ota inn_pre g_pass g_drive
+ sw1 sw1_n sw2 sw2_n dsw1 dsw1_n dsw2 dsw2_n

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

Xctl   AVDD AVSS EN_BIAS EN_AMP PRE CLOSE enb enb_n ena ena_n pch pch_n cls cls_n
+      olibuf_ctl
Xbias  AVDD AVSS IBIAS enb enb_n ena ena_n iotap iotan iosp iosn idetp idetn
+      olibuf_bias
Xota   AVDD AVSS IN inn_ota GN X GP iotap iotan ena ena_n
+      olibuf_ota
Xout   AVDD AVSS OUT GN GP X sw1 sw2 iosp iosn ena ena_n g_drive
+      olibuf_outstage
Xpass  AVDD OUT g_pass
+      olibuf_pass
Xdet   AVDD AVSS IN dsw1 dsw1_n dsw2 dsw2_n idetp idetn enb enb_n
+      olibuf_r2rdet
Xpre   AVDD AVSS X OUT inn_pre pch pch_n cls cls_n ena ena_n
+      olibuf_precharge

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* The drawn blocks (outstage, pass and detectors) bring their own wiring in
* their extracted netlists, and the lines that join two of them (G and the
* SW lines) are abutments, so only nets that reach an undrawn block are
* loaded here.

Cw_in     IN       AVSS  20f
Cw_out    OUT      AVSS  40f
Cw_inn    inn_pre  AVSS  15f
Cw_gn     GN       AVSS  10f
Cw_gp     GP       AVSS  10f
Cw_x      X        AVSS  15f
Cw_enb    enb      AVSS  15f
Cw_enbn   enb_n    AVSS  15f
Cw_ena    ena      AVSS  20f
Cw_enan   ena_n    AVSS  20f
Cw_pch    pch      AVSS  10f
Cw_pchn   pch_n    AVSS  10f
Cw_cls    cls      AVSS  10f
Cw_clsn   cls_n    AVSS  10f
Cw_iotap  iotap    AVSS  15f
Cw_iotan  iotan    AVSS  15f
Cw_iosp   iosp     AVSS  15f
Cw_iosn   iosn     AVSS  15f
Cw_idetp  idetp    AVSS  15f
Cw_idetn  idetn    AVSS  15f

.ends olibuf_open
