* ---------------------------------------------------------------------------
* ota_tb.sp  olibuf_ota gm, current, lag and power-down
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, enables and bias references
* ---------------------------------------------------------------------------
* iotan comes from its own supply, so that AVDD carries only the OTA's
* current (XMPR's 10 uA included).

VDD    AVDD     0        {vdd}
VSUP   vsup     0        {vdd}
VENA   ena      0        {vdd}
VENAN  ena_n    0        0
IOTAP  iotap    0        10u
IOTAN  vsup     iotan    10u
VINP   INP      0        DC 0.9 AC 1
ITEST  0        X        DC 0 AC 0

XDUT   AVDD 0 INP INN GN X GP iotap iotan ena ena_n olibuf_ota

* ---------------------------------------------------------------------------
* Representative load on X
* ---------------------------------------------------------------------------
* The bias diodes and their bypass capacitors at the output stage's sizes,
* with the wells on an ideal copy of X in place of OUT. CGATE is what the
* follower gates present at X through OUT from 1 MHz to 10 MHz in the closed
* buffer at tt. The negative conductance that the local loop shows at X
* from 20 MHz to 100 MHz is not modelled.

XMND   GN       GN       X      xwell  sky130_fd_pr__nfet_01v8_lvt W=200 L=0.35 nf=8
+      ad=58 as=58 pd=404.6 ps=404.6
XMPD   GP       GP       X      xwell  sky130_fd_pr__pfet_01v8     W=200 L=0.15 nf=8
+      ad=58 as=58 pd=404.6 ps=404.6
EWELL  xwell    0        X      0      1
XCDN   GN       X        sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCDP   X        GP       sky130_fd_pr__cap_mim_m3_1 w=50 l=50
CGATE  X        0        0.8p
CWX    X        0        15f

* SW1 shorts MND above the upper hand-off and SW2 shorts MPD below the
* lower one, as the detectors do.
RSW1   GN       X        1e12
RSW2   X        GP       1e12

* ---------------------------------------------------------------------------
* Loop break at INN
* ---------------------------------------------------------------------------

LBRK   X        INN      1e6
CBRK   INN      0        1

.control
set num_threads=1
save all @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]

* ---------------------------------------------------------------------------
* Input range in three segments
* ---------------------------------------------------------------------------
* gm_in is the gm of the INP-side device of each pair, the transconductance
* that the summing stage hands to o1.

op
let top_level = v(AVDD) - 0.3
set top = "$&top_level"
set supply = "$&v(AVDD)"

* Each analysis opens a plot of its own, so the figures of a segment are
* carried to the next as shell variables.
set gm_min = 1
set gm_max = 0
set iq_max = 0
foreach segment 1 2 3
  if $segment = 1
    alter RSW2 = 1
    dc VINP 0.3 0.55 0.05
  end
  if $segment = 2
    dc VINP 0.6 1.0 0.05
  end
  if $segment = 3
    alter RSW1 = 1
    dc VINP 1.05 $top 0.05
  end
  let gm_in = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let current = -i(VDD)
  let low = vecmin(gm_in)
  let high = vecmax(gm_in)
  let peak = vecmax(current)
  let low = (low + $gm_min - abs(low - $gm_min)) / 2
  let high = (high + $gm_max + abs(high - $gm_max)) / 2
  let peak = (peak + $iq_max + abs(peak - $iq_max)) / 2
  set gm_min = "$&low"
  set gm_max = "$&high"
  set iq_max = "$&peak"
  alter RSW1 = 1e12
  alter RSW2 = 1e12
end

let gm_min_us = $gm_min * 1e6
let gm_max_us = $gm_max * 1e6
let gm_ratio = gm_max_us / gm_min_us
let iq_ua = $iq_max * 1e6
echo "gm_min_us = $&gm_min_us"
echo "gm_max_us = $&gm_max_us"
echo "gm_ratio = $&gm_ratio"
echo "iq_ua = $&iq_ua"

* ---------------------------------------------------------------------------
* Gain, lag and X impedance at the stability levels
* ---------------------------------------------------------------------------
* ugf is where X/INP falls through unity, close to the global crossover
* because the stage from X to OUT has a gain near 1 there. zx is the
* largest |Z(X)| from 30 MHz to 200 MHz with INN held.

foreach level 300 700 900 1300
  let vin = $level / 1000
  alter VINP dc = $&vin
  if $level < 600
    alter RSW2 = 1
  end
  if $level > 1000
    alter RSW1 = 1
  end

  op
  let iq_level = -i(VDD) * 1e6
  let gm_level = (@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]) * 1e6
  echo "iq_{$level}mv_ua = $&iq_level"
  echo "gm_{$level}mv_us = $&gm_level"

  ac dec 40 100k 1g
  let gain_db = db(v(X))
  let phase_deg = 180 / pi * cph(v(X))
  meas ac ugf when gain_db=0 fall=1
  meas ac phase_at_ugf find phase_deg at=ugf
  meas ac phase_at_10m find phase_deg at=10e6
  let ugf_mhz = ugf / 1e6
  let lag_deg = -phase_at_ugf
  let lag_10m_deg = -phase_at_10m
  echo "ugf_{$level}mv_mhz = $&ugf_mhz"
  echo "lag_{$level}mv_deg = $&lag_deg"
  echo "lag_10m_{$level}mv_deg = $&lag_10m_deg"

  alter @VINP[acmag] = 0
  alter @ITEST[acmag] = 1
  ac dec 40 10meg 1g
  let zx = vm(X)
  meas ac zx_peak max zx from=30e6 to=200e6
  echo "zx_{$level}mv_ohm = $&zx_peak"
  alter @ITEST[acmag] = 0
  alter @VINP[acmag] = 1

  alter RSW1 = 1e12
  alter RSW2 = 1e12
end

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* The bias lines are cut as the bias block cuts them, and GN and GP are held
* on X as the output stage holds them on OUT.

alter VENA dc = 0
alter VENAN dc = $supply
alter IOTAP dc = 0
alter IOTAN dc = 0
alter RSW1 = 1
alter RSW2 = 1
tran 10n 2u
meas tran ipd_a avg i(VDD) from=1u to=2u
let ipd_na = -ipd_a * 1e9
echo "ipd_na = $&ipd_na"
.endc

.end
