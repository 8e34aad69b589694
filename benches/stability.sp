stability bench

* OPERATING POINT AIDS
* 1 Gohm from every node to ground and a gmin ten times the default, with no starting values
* (.nodeset). The set that the deck carried before sent the HBTs' self-heating to NaN at ff, 3.63 V
* and 125 C, where neither gmin nor source stepping recovered. With the ratio current in the bias
* cell the default gmin met the same NaN there again; the larger gmin lets gmin stepping converge.
.options method=gear rshunt=1e9 gmin=1e-10

* IF CHANNEL WITH ITS MIXER AND BIAS
.subckt channel outp outn fbp fbn range vdd
iref vdd iref 50u
Xbias iref ib_lna ib_lo ib_mix ib_if vdd 0 bias
Xlna_load ib_lna ib_lna 0 0 sg13_hv_nmos w=10u l=1u ng=2
Xcore lo_p lo_n rf_common rf_common hold_p hold_n ifp ifn rf_common long_select short_select vdd 0 ib_lo ib_mix mixer_lo
rlo_p lo_p 0 50
rlo_n lo_n 0 50
* The quad is held switched by a floating source, so its common mode stays the mixer's own.
vhold hold_source_p hold_source_n dc 0.6
rhold_p hold_source_p hold_p 50
rhold_n hold_source_n hold_n 50
Xamp ifp ifn outp outn fbp fbn range long_select short_select vdd 0 ib_if if_amp
rload outp outn 10k
cload_p outp 0 2p
cload_n outn 0 2p
.ends channel

* SUPPLY AND RANGE
vsupply vdd 0 {vdd}
rrange_long vdd range_long 10k
rrange_short range_short 0 10k

* LOOPS
* Each range has one channel with a probe at both outputs: a voltage source between the load side
* and the sense side, and a current injected at the sense side. Only the p side is driven, so by
* symmetry the difference of the two sides gives the differential loop and their sum the
* common-mode loop.
Xlong out_long_p out_long_n fb_long_p fb_long_n range_long vdd channel
vprobe_long_p fb_long_p out_long_p dc 0 ac 1
vprobe_long_n fb_long_n out_long_n dc 0 ac 0
iprobe_long_p 0 fb_long_p dc 0 ac 0
iprobe_long_n 0 fb_long_n dc 0 ac 0

Xshort out_short_p out_short_n fb_short_p fb_short_n range_short vdd channel
vprobe_short_p fb_short_p out_short_p dc 0 ac 1
vprobe_short_n fb_short_n out_short_n dc 0 ac 0
iprobe_short_p 0 fb_short_p dc 0 ac 0
iprobe_short_n 0 fb_short_n dc 0 ac 0

.control
* VOLTAGE INJECTION
ac dec 40 100k 100G
let tv_long = -(v(out_long_p) - v(out_long_n))/(v(fb_long_p) - v(fb_long_n))
let tv_short = -(v(out_short_p) - v(out_short_n))/(v(fb_short_p) - v(fb_short_n))
let tv_cml = -(v(out_long_p) + v(out_long_n))/(v(fb_long_p) + v(fb_long_n))
let tv_cms = -(v(out_short_p) + v(out_short_n))/(v(fb_short_p) + v(fb_short_n))

* CURRENT INJECTION
alter @vprobe_long_p[acmag]=0
alter @vprobe_short_p[acmag]=0
alter @iprobe_long_p[acmag]=1
alter @iprobe_short_p[acmag]=1
ac dec 40 100k 100G
let ia_long = i(vprobe_long_p) - i(vprobe_long_n)
let ia_short = i(vprobe_short_p) - i(vprobe_short_n)
let ia_cml = i(vprobe_long_p) + i(vprobe_long_n)
let ia_cms = i(vprobe_short_p) + i(vprobe_short_n)

* LOOP GAIN AND MARGINS
* The two return ratios combine as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).
let freq = frequency
let npoints = length(freq)
foreach name long short cml cms
  let tv = ac1.tv_{$name}
  let ti = ia_{$name}/(1 - ia_{$name})
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let magnitude = db(loop)
  let phase = cph(loop)*180/pi
  let crossing = -1
  let inversion = -1
  let k = 0
  while k lt npoints - 1
    if crossing lt 0 and magnitude[k] ge 0 and magnitude[k+1] lt 0
      let crossing = k
    end
    if inversion lt 0 and phase[k] gt -180 and phase[k+1] le -180
      let inversion = k
    end
    let k = k + 1
  end
  if crossing lt 0
    echo "error: no unity-gain crossing in the $name loop"
    quit 1
  end
  let k = crossing
  let share = magnitude[k]/(magnitude[k] - magnitude[k+1])
  let ugf_{$name} = freq[k]*(freq[k+1]/freq[k])^share
  let pm_{$name} = 180 + phase[k] + share*(phase[k+1] - phase[k])
  if inversion lt 0
    let k = npoints - 1
    let gm_{$name} = -magnitude[k]
  else
    let k = inversion
    let share = (phase[k] + 180)/(phase[k] - phase[k+1])
    let gm_{$name} = -(magnitude[k] + share*(magnitude[k+1] - magnitude[k]))
  end
end

* FIGURES
let pm_long_deg = real(pm_long)
let pm_short_deg = real(pm_short)
let ugf_long_mhz = real(ugf_long)/1e6
let ugf_short_mhz = real(ugf_short)/1e6
let gm_long_db = real(gm_long)
let gm_short_db = real(gm_short)
* The common-mode loop is reported in whichever range has the smaller margin.
if pm_cml le pm_cms
  let pm_cm_deg = real(pm_cml)
  let ugf_cm_mhz = real(ugf_cml)/1e6
  let gm_cm_db = real(gm_cml)
else
  let pm_cm_deg = real(pm_cms)
  let ugf_cm_mhz = real(ugf_cms)/1e6
  let gm_cm_db = real(gm_cms)
end
echo "pm_long_deg = $&pm_long_deg"
echo "pm_short_deg = $&pm_short_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_long_mhz = $&ugf_long_mhz"
echo "ugf_short_mhz = $&ugf_short_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "gm_long_db = $&gm_long_db"
echo "gm_short_db = $&gm_short_db"
echo "gm_cm_db = $&gm_cm_db"
.endc

.end
