* I and Q test clocks, 2 GHz, 48% duty, Q at 90 degrees plus and minus 3 ps
vip ip 0 pulse(0.9 1.5 0 30p 30p 210p 500p)
vin in 0 pulse(1.5 0.9 0 30p 30p 210p 500p)
vlatep q_late_p 0 pulse(0.9 1.5 128p 30p 30p 210p 500p)
vlaten q_late_n 0 pulse(1.5 0.9 128p 30p 30p 210p 500p)
vearlyp q_early_p 0 pulse(0.9 1.5 122p 30p 30p 210p 500p)
vearlyn q_early_n 0 pulse(1.5 0.9 122p 30p 30p 210p 500p)
rip ip 0 1k
rin in 0 1k
rlp q_late_p 0 1k
rln q_late_n 0 1k
rep q_early_p 0 1k
ren q_early_n 0 1k
.control
set num_threads=1
tran 5p 3n
wrdata iq_skew.txt v(ip) v(in) v(q_late_p) v(q_late_n) v(q_early_p) v(q_early_n)
.endc
.end
