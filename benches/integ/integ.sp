* Integrator transfer, supply and common-mode rejection, distortion
* ------------------------------------------------------------------------------
* integ.sp : differential transfer and distortion of the integrator
* ------------------------------------------------------------------------------

.param tone = 1k
.csparam tone = {tone}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd   vdd   0 dc {vdd} ac 0
vcm   vcm   0 0.45
vrefp vrefp 0 0.90
vrefn vrefn 0 0
vhigh high  0 {vdd}
iref  vdd   iref 200n

* ------------------------------------------------------------------------------
* Inputs and DC servo
* ------------------------------------------------------------------------------
* The integrator has no DC feedback, so an offset would drive its outputs to
* a rail. The servo integrates the differential output (3 mS into 1 F) and
* returns it to the inputs. With the DC gain of about 200 its loop crosses
* unity near 0.1 Hz. At 1 kHz its loop gain is |H| 3e-3 / (2 pi 1 kHz), 7e-5
* for |H| = 145, so the gain at the tone moves by less than 0.01 %. The
* operating point solves the servo state, so every analysis starts with the
* offset nulled.
vsig   sig   0 dc 0 ac 1 sin(0 0 {tone})
vcom   com   0 dc 0 ac 0
gservo 0     servo outp outn 3m
cservo servo 0 1
rservo servo 0 1g
bin_p  inp   0 v = v(vcm) + v(com) + (v(sig) + v(servo)) / 2
bin_n  inn   0 v = v(vcm) + v(com) - (v(sig) + v(servo)) / 2

* ------------------------------------------------------------------------------
* Device under test, static balanced bits and load
* ------------------------------------------------------------------------------
xdut inp inn high high high 0 0 0 0 0 0 high high high outp outn
+    vcm iref vrefp vrefn vdd 0 integrator

cload_p outp vcm 6p
cload_n outn vcm 6p
rload_p outp vcm 200k
rload_n outn vcm 200k

* The operating point starts at the output common mode. Without it, the
* midpoint of a sense chain is singular at the first iteration at ss with
* high resistors, and the kit resistor's body term overflows in gmin stepping.
.nodeset v(outp)=0.45 v(outn)=0.45

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1

* Distortion run in periods of the tone
setplot const
let period = 1 / tone
let step = period / 2000
let start = 4 * period
let tstop = 8 * period
let swing = 0.3

op

* Differential transfer H = (outp - outn) / (inp - inn). The ideal inverting
* integrator gives H = -1 / (s R1 cap1), a phase of +90 deg and unity at
* 1 / (2 pi R1 cap1) = 212 kHz for 49.10 kOhm and 15.27 pF. The phase error
* is the phase of H less those 90 deg, negative for a lag.
ac dec 50 10 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain = db(h)
let phase = 180 / pi * cph(h)
meas ac unity when gain=0 fall=1
meas ac phase_2mhz find phase at=2meg
meas ac gain_tone_db find gain at=$&tone
let fu_khz = unity / 1e3
let phase_2mhz_deg = phase_2mhz - 360 * floor((phase_2mhz + 180) / 360)
let phase_error_2mhz_deg = phase_2mhz_deg - 90
print fu_khz phase_2mhz_deg phase_error_2mhz_deg

* Common-mode input to differential output
alter vsig ac = 0
alter vcom ac = 1
ac lin 1 $&tone $&tone
let cmrr_db = ac1.gain_tone_db - db((v(outp) - v(outn)) / v(com))
print cmrr_db

* Supply ripple, referred to the input through H at the tone. In a matched
* circuit the differential term is only numerical residue, so psrr_cm_db
* also refers the output common mode.
alter vcom ac = 0
alter vdd ac = 1
ac lin 1 $&tone $&tone
let psrr_db = ac1.gain_tone_db - db((v(outp) - v(outn)) / v(vdd))
let psrr_cm_db = ac1.gain_tone_db - db((v(outp) + v(outn)) / 2 / v(vdd))
print psrr_db psrr_cm_db

* Distortion: input sized for the swing at the tone, harmonics 2 to 5 from a
* DFT over the last four periods of a uniform grid
let amplitude = swing / 10 ^ (ac1.gain_tone_db / 20)
alter @vsig[sin] = [ 0 $&amplitude $&tone ]
tran $&step $&tstop 0 $&step
linearize v(outp) v(outn)
let first = floor(start / step + 0.5)
let last = floor(tstop / step + 0.5) - 1
let vd = v(outp) - v(outn)
let wave = vd[first, last]
let angle = 2 * pi * tone * time[first, last]
let fundamental = 0
let harmonics = 0
let k = 1
while k <= 5
  let power = 4 * (mean(wave * cos(k * angle)) ^ 2 + mean(wave * sin(k * angle)) ^ 2)
  if k = 1
    let fundamental = power
  else
    let harmonics = harmonics + power
  end
  let k = k + 1
end
let out_peak_v = sqrt(fundamental)
let thd_db = 10 * log10(harmonics / fundamental)
print out_peak_v thd_db
.endc
.end
