* behavioral pair waveforms for the oscmeas reader and drivers
* A and B at 125 GHz, B leads A by 3 degrees, envelopes rise after enable
ben en 0 v = 1.2 * min(max((time - 20p) / 5p, 0), 1)
bea ea 0 v = 1 - exp(-max(time - 22.5p, 0) / 40p)
beb eb 0 v = 1 - exp(-max(time - 22.5p, 0) / 50p)
ba a 0 v = 0.6 * v(ea) * sin(2 * pi * 125g * time) + 0.02 * sin(4 * pi * 125g * time)
bb b 0 v = 0.5 * v(eb) * sin(2 * pi * 125g * time + 3 * pi / 180)
bca ca 0 v = 1.57 + 0.3 * v(ea) * sin(2 * pi * 125g * time)
bxa xa 0 v = 0.28 + 0.1 * v(ea) * sin(2 * pi * 125g * time - pi / 2)
bcb cb 0 v = 1.50 + 0.25 * v(eb) * sin(2 * pi * 125g * time)
bta ta 0 v = 0.45 + 0.01 * sin(4 * pi * 125g * time)
btb tb 0 v = 0.47
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 0.3n 0 0.5p
let vda = v(a)
let vdb = v(b)
let core_en = v(en)
let vce_qa = v(ca) - v(xa)
let vce_qb = v(cb)
let vce_tail_a = v(ta)
let vce_tail_b = v(tb)
wrdata ngspice_pair.txt vda vdb core_en vce_qa vce_qb vce_tail_a vce_tail_b
.endc
.end
