vref_lshift switching, forcing and power-up with vddd missing

Vsup vsup 0 {vdd}
Rsup vsup vdda 1
Vddd vddd_s 0 pwl 0 {vddd} 1200n {vddd} 1300n 0
Rddd vddd_s vddd 1

* input from the controller, then the forces at vdda
Vin in_s 0 pwl 0 0 100n 0 101n {vddd} 300n {vddd} 301n 0 500n 0 501n {vddd} 850n {vddd} 851n 0
Rin in_s in 1k
Vlo frc_lo 0 pwl 0 0 600n 0 601n {vdd} 800n {vdd} 801n 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0
Vhi frc_hi 0 pwl 0 0 900n 0 901n {vdd} 1100n {vdd} 1101n 0 1700n 0 1701n {vdd}

XDUT vdda vddd 0 in frc_lo frc_hi out out_b vref_lshift
* mux gate on out, largest trim switch gate on out_b
Cout out 0 50f
Coutb out_b 0 250f

* vdda ramp with vddd missing, one shifter forced each way
Vramp ramp 0 pwl 0 0 10u {vdd}
XLO ramp 0 0 0 ramp 0 lo_out lo_outb vref_lshift
XHI ramp 0 0 0 0 ramp hi_out hi_outb vref_lshift
Clo lo_outb 0 250f
Chi hi_outb 0 250f

.control
* edges and forced states first, in fine steps
tran 50p 1.9u 0 50p

* integral, mean and largest value of a vector between two times
define wint(x, a, b) integ(x*(time ge a)*(time le b))[length(time)-1]
define wmean(x, a, b) wint(x, a, b)/(b-a)
define wmax(x, a, b) maximum(x*(time ge a)*(time le b))

let vh = v(vdda)[0]/2
let dh = v(vddd)[0]/2
* time spent between input and output crossing, per edge
let lag = ((v(in) gt dh) ne (v(out) gt vh))
let rise_ns = wint(lag, 50n, 290n)/1n
let fall_ns = wint(lag, 250n, 490n)/1n
let delay_ns = max(rise_ns, fall_ns)

let out_high_v = wmean(v(out), 250n, 290n)
let out_low_mv = wmean(v(out), 450n, 490n)/1m
let isup = -i(vsup)-i(vddd)
let idd_na = max(wmean(isup, 250n, 290n), wmean(isup, 450n, 490n))/1n
print delay_ns out_high_v out_low_mv idd_na

* forced levels: worst distance of out and out_b from their rails
let err_lo = max(abs(v(out)), abs(v(vdda)-v(out_b)))
let err_hi = max(abs(v(vdda)-v(out)), abs(v(out_b)))
let force_lo_mv = wmax(err_lo, 700n, 790n)/1m
let force_hi_mv = wmax(err_hi, 1000n, 1090n)/1m
let absent_lo_mv = wmax(err_lo, 1500n, 1590n)/1m
let absent_hi_mv = wmax(err_hi, 1800n, 1890n)/1m
print force_lo_mv force_hi_mv absent_lo_mv absent_hi_mv

* then the whole ramp, once vdda is above 1 V
tran 10n 12u
let up = v(ramp) gt 1
let ramp_lo = max(abs(v(lo_out)), abs(v(ramp)-v(lo_outb)))*up
let ramp_hi = max(abs(v(ramp)-v(hi_out)), abs(v(hi_outb)))*up
let ramp_lo_mv = maximum(ramp_lo)/1m
let ramp_hi_mv = maximum(ramp_hi)/1m
print ramp_lo_mv ramp_hi_mv
.endc

.end
