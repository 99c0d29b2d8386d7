bowref model_noise: noise densities of the mirror units and the amplifier
*-------------------------------------------------------------------------------
* model_noise.sp  noise sources for the model
*-------------------------------------------------------------------------------
* Each mirror unit (main and cascode) carries the bias into a noiseless 1 kOhm held
* at 2.5 V, so its drain current noise is v(d) over 1 kOhm. G and GC are copies of
* a replica's levels, decoupled by 1 F so that no replica noise reaches them. The
* amplifier sits in model_amp's servo; its noise is referred to INP. A pnp unit
* fed from a current source gives its VEB noise (shot and base flicker). The bias
* spans the core's I, as in model_core; the corner's temperature holds.
VDD   vdd  0 dc {vdd} ac 1
IREF  gref 0 dc 5u
XMR   gref gref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
CREF  gref vdd 1
EG    g    0 gref 0 1
EGC   gcp  0 gref 0 1
VGC   gcp  gc dc 0.35

*---- 40/8 unit: stack branches ----------------------------------------------------
XM1   m1   g  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XC1   d1   gc m1  vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
R1    d1   o1 1k noisy=0
VO1   o1   0  dc 2.5

*---- 80/16 unit: B4 and MOUT ---------------------------------------------------------
XM2   m2   g  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
XC2   d2   gc m2  vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
R2    d2   o2 1k noisy=0
VO2   o2   0  dc 2.5

*---- pnp unit, base and collector at VSS ------------------------------------------------
IQ    0    qe dc 1u
XQ    0    0  qe sky130_fd_pr__pnp_05v5_W3p40L3p40

*---- amplifier ---------------------------------------------------------------------
.include $ROOT/benches/amp_servo.inc

.control
let plot = 1
foreach bias 3e-6 5e-6 9.5e-6
  alter IREF dc = $bias
  alter IIBN dc = $bias
  alter IAREF dc = $bias
  op
  noise v(d1) VDD dec 10 10 10k
  setplot noise$&plot
  let j = 0
  while j lt length(frequency)
    let f = frequency[j]
    let s = onoise_spectrum[j] ^ 2 / 1e6
    echo "unit40 bias_a $bias freq_hz $&f psd_a2 $&s"
    let j = j + 1
  end
  setplot const
  let plot = plot + 2
  noise v(d2) VDD dec 10 10 10k
  setplot noise$&plot
  let j = 0
  while j lt length(frequency)
    let f = frequency[j]
    let s = onoise_spectrum[j] ^ 2 / 1e6
    echo "unit80 bias_a $bias freq_hz $&f psd_a2 $&s"
    let j = j + 1
  end
  setplot const
  let plot = plot + 2
  noise v(ag) VIN dec 10 10 10k
  setplot noise$&plot
  let j = 0
  while j lt length(frequency)
    let f = frequency[j]
    let s = inoise_spectrum[j] ^ 2
    echo "ampn bias_a $bias freq_hz $&f psd_v2 $&s"
    let j = j + 1
  end
  setplot const
  let plot = plot + 2
end
foreach bias 1.5e-7 5e-7 1.5e-6 5e-6 1.5e-5
  alter IQ dc = $bias
  op
  noise v(qe) VDD dec 10 10 10k
  setplot noise$&plot
  let j = 0
  while j lt length(frequency)
    let f = frequency[j]
    let s = onoise_spectrum[j] ^ 2
    echo "pnpn bias_a $bias freq_hz $&f psd_v2 $&s"
    let j = j + 1
  end
  setplot const
  let plot = plot + 2
end
.endc
.end
