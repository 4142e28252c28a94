* comparator offset
.param period=6.6667n
.param ramp_cycles=100
.param ramp_span=44m

* supply and loads
Vdd vdd 0 {vdd}
Xdut inp inn clk q qb vdd 0 comparator
XCq q 0 cparasitic C=40f
XCqb qb 0 cparasitic C=40f
Xload q_load q vdd 0 sg13g2_inv_1

* clock, rising 0.3 ns after each sample point
Vclk clk_source 0 pulse(0 {vdd} 0.3n 60p 60p {period/4-60p} {period})
Rclk clk_source clk 50

* path capacitor plates, differential ramp around mid-supply
Vcm common 0 {vdd/2}
Vp source_p common pwl(0 {-ramp_span/4} {ramp_cycles*period} {ramp_span/4})
Vn source_n common pwl(0 {ramp_span/4} {ramp_cycles*period} {-ramp_span/4})
Rp source_p inp 1k
Rn source_n inn 1k
XCplate inp inn cap_cmim w=66.83u l=66.83u

.control
set num_threads=1
option method=gear noinit
save v(inp) v(inn) v(q) v(qb)
tran 6.6667n 680n 0 100p

* one sample per cycle, just before the clock edge
linearize v(inp) v(inn) v(q) v(qb)
let plate = (v(inp) - v(inn)) * 1000
let decision = v(q) - v(qb)
let cycles = length(plate)

* first low-to-high decision; decision[k] belongs to plate[k-1]
let k = 3
let found = 0
while k < cycles
  if found = 0
    if decision[k] > 0
      if decision[k-1] < 0
        let offset_mv = (plate[k-1] + plate[k-2]) / 2
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  print offset_mv
else
  echo error: no decision flip within the ramp
end
.endc
.end
