ls bench: level shifter driven through a ring stage at its test frequency
* ==============================================================================
* ls.sp  Level shifter missed edges at the test frequency
* ==============================================================================

.param vreg   = 0.97
.param vddd   = 1.20
.param fin    = 500e6
.param tedge  = 60p
.param rsrc   = 1k
.param cycles = 64
.param warmup = 8

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* VREG stands in for the regulator: its output resistance and load capacitor.

VVREG   vregsrc  0       {vreg}
RVREG   vregsrc  vreg    5
XCVREG  vreg     0       cap_cmim  w=70u  l=70u

VVDDD   vddd     0       {vddd}
VEN     ensrc    0       {vddd}
REN     ensrc    en      1k

* ------------------------------------------------------------------------------
* Ring stage driving the level shifter
* ------------------------------------------------------------------------------

VCLK    clksrc   0       pulse(0 {vreg} {0.5/fin} {tedge} {tedge} {0.5/fin-tedge} {1/fin})
RCLK    clksrc   clk     {rsrc}
XPRING  in       clk     vreg  vreg  sg13_lv_pmos  w=0.25u l=0.18u
XNRING  in       clk     0     0     sg13_lv_nmos  w=0.5u  l=0.18u
XWIN    in       0       cparasitic  c=1f

XDUT    in  en  vreg  vddd  fout  0  lshift

* ------------------------------------------------------------------------------
* Counter clock input
* ------------------------------------------------------------------------------

XWFOUT  fout     0       cparasitic  c=20f
XBUF    clkout   fout    vddd  0  sg13g2_buf_4

.option method=gear reltol=1e-4
.csparam fin={fin} vreg={vreg} vddd={vddd} cycles={cycles} warmup={warmup}

.control
save v(in) v(fout)
let period = 1/fin
let tstop  = (warmup + cycles + 2) * period
tran 5p $&tstop

* input frequency over the counted cycles
let vmid = vreg/2
let first = warmup + 1
let last  = warmup + cycles + 1
meas tran tfirst when v(in)=$&vmid rise=$&first
meas tran tlast  when v(in)=$&vmid rise=$&last
let f_in_mhz = cycles/(tlast - tfirst)/1e6

* delay from an input edge to the matching FOUT edge, taken once after start-up
let fmid = vddd/2
let tfout = 0
meas tran tfout when v(fout)=$&fmid rise=1 from=$&tfirst
let delay = tfout - tfirst
if delay <= 0
  let delay = 0
end

* every half period after an edge, FOUT must reach the far rail
let low  = 0.1*vddd
let high = 0.9*vddd
let missed = 0
let k = 0
let half = 0.5*(tlast - tfirst)/cycles
while k < 2*cycles
  let t1 = tfirst + delay + k*half
  let t2 = t1 + half
  if k % 2 = 0
    meas tran extreme max v(fout) from=$&t1 to=$&t2
    if extreme < high
      let missed = missed + 1
    end
  else
    meas tran extreme min v(fout) from=$&t1 to=$&t2
    if extreme > low
      let missed = missed + 1
    end
  end
  let k = k + 1
end

let missed_edges = missed
print missed_edges f_in_mhz
.endc

.end
