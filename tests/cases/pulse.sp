Two pulse trains for the wrdata reader tests
Va a 0 PULSE(0 1.8 0 10n 10n 290n 1u)
Vb b 0 PULSE(0 1.8 250n 10n 10n 490n 1u)
Ra a 0 1k
Rb b 0 1k
.control
set num_threads=1
tran 100n 4u 0 100n
wrdata pulse_pairs.txt v(a) v(b)
set wr_singlescale
wrdata pulse_single.txt v(a) v(b)
unset wr_singlescale
set wr_vecnames
wrdata pulse_names.txt v(a) v(b)
.endc
.end
