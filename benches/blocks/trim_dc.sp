* trim_dc

VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}

* reference with its output resistance
Iref vdd iref 1u
XRref iref 0 0 rhigh w=0.5u l=1000u b=33 $ about 100 MOhm
Xbias vdd 0 iref 0 0 0 0 vcmi vcmo vbp vbpc vbn vbnc vbu vbuc vbt bias

* integrator inputs held at 0.35 V
Vinp inp 0 0.35
Vinn inn 0 0.35

* code pins
Vt0 t0s 0 0
Vt1 t1s 0 0
Vt2 t2s 0 0
Vt3 t3s 0 0
Vt4 t4s 0 0
Rt0 t0s tr0 1k
Rt1 t1s tr1 1k
Rt2 t2s tr2 1k
Rt3 t3s tr3 1k
Rt4 t4s tr4 1k

Xtrim vddt 0 inp inn vbt tr0 tr1 tr2 tr3 tr4 trim

.options noinit
.control
op
let vd = v(vdd)
let idd = -i(VDDT)*1e9
echo idd_trim_zero_na = $&idd

* step through every code, two's complement with tr4 as the sign
setplot const
let s = -16
let last = 0
let stepmin = 1e3
let stepmax = -1e3
let errmax = 0
let id = 0
while s < 16
  let c = s
  if s < 0
    let c = s + 32
  end
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*b4
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let x0 = b0*op1.vd
  let x1 = b1*op1.vd
  let x2 = b2*op1.vd
  let x3 = b3*op1.vd
  let x4 = b4*op1.vd
  alter Vt0 dc = $&x0
  alter Vt1 dc = $&x1
  alter Vt2 dc = $&x2
  alter Vt3 dc = $&x3
  alter Vt4 dc = $&x4
  op
  let idiff = (i(Vinp) - i(Vinn))*1e9
  let ms = abs(s)
  if s < 0
    echo trim_m{$&ms}_na = $&idiff
  else
    echo trim_{$&s}_na = $&idiff
  end
  let const.id = idiff
  setplot const
  if s > -16
    let step = id - last
    if step < stepmin
      let stepmin = step
    end
    if step > stepmax
      let stepmax = step
    end
  end
  let dev = abs(id - 5*s)
  if dev > errmax
    let errmax = dev
  end
  let last = id
  let s = s + 1
end
echo trim_step_min_na = $&stepmin
echo trim_step_max_na = $&stepmax
echo trim_error_max_na = $&errmax
.endc
.end
