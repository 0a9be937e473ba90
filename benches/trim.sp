* ---------------------------------------------------------------------------
* trim.sp  Trimmed bias outputs at every code against code 4
* ---------------------------------------------------------------------------

.include ../cells/bias.spice
.include iref_source.spice

* ---------------------------------------------------------------------------
* One bias block at one code, outputs held at VDD less the pin drop
* ---------------------------------------------------------------------------

* All four trims take the same code. The untrimmed outputs sink from the pin
* too, so the reference sees its full load.
.subckt trim_code VDD PIN b2=0 b1=0 b0=0
XREF   VDD   0     IREF  iref_source
VON    ON    0     {vdd}
VB2    B2    0     {b2 * vdd}
VB1    B1    0     {b1 * vdd}
VB0    B0    0     {b0 * vdd}
XBIAS  VDD 0 IREF ON B2 B1 B0 B2 B1 B0 B2 B1 B0 B2 B1 B0
+      IT1 IT2 ID1 ID2 PIN PIN PIN PIN VCM bias
VIT1   IT1   PIN   0
VIT2   IT2   PIN   0
VID1   ID1   PIN   0
VID2   ID2   PIN   0
.ends trim_code

* ---------------------------------------------------------------------------
* Supply, pin and the eight codes
* ---------------------------------------------------------------------------

VDD    VDD   0     {vdd}
VDROP  VDD   PIN   0.7

XC0    VDD PIN trim_code b2=0 b1=0 b0=0
XC1    VDD PIN trim_code b2=0 b1=0 b0=1
XC2    VDD PIN trim_code b2=0 b1=1 b0=0
XC3    VDD PIN trim_code b2=0 b1=1 b0=1
XC4    VDD PIN trim_code b2=1 b1=0 b0=0
XC5    VDD PIN trim_code b2=1 b1=0 b0=1
XC6    VDD PIN trim_code b2=1 b1=1 b0=0
XC7    VDD PIN trim_code b2=1 b1=1 b0=1

.options method=gear reltol=1e-4

.control
set num_threads=1

* pins from VDD - 0.7 V (ID1 at slow) to VDD - 0.4 V (IT1 at fast)
dc VDROP 0.4 0.7 0.1
rusage time

* error of each code against (12 + code) / 16 of code 4, worst over the pins
let trim_err_pct = 0
foreach name it1 it2 id1 id2
  let reference = i(v.xc4.v$name)
  let worst = 0
  let code = 0
  foreach prefix v.xc0.v v.xc1.v v.xc2.v v.xc3.v v.xc4.v v.xc5.v v.xc6.v v.xc7.v
    let ratio = i($prefix$name) / reference
    let err = vecmax(abs(100 * (16 * ratio / (12 + code) - 1)))
    if err > worst
      let worst = err
    end
    let code = code + 1
  end
  let {$name}_err_pct = worst
  let {$name}_ua = 1e6 * abs(reference[0])
  if worst > trim_err_pct
    let trim_err_pct = worst
  end
end

echo "it1_ua = $&it1_ua"
echo "it2_ua = $&it2_ua"
echo "id1_ua = $&id1_ua"
echo "id2_ua = $&id2_ua"
echo "it1_err_pct = $&it1_err_pct"
echo "it2_err_pct = $&it2_err_pct"
echo "id1_err_pct = $&id1_err_pct"
echo "id2_err_pct = $&id2_err_pct"
echo "trim_err_pct = $&trim_err_pct"
.endc

.end
