RC output noise for the spectrum tests
V1 in 0 DC 0 AC 1
R1 in out 100k
C1 out 0 10p
.control
set num_threads=1
noise v(out) V1 dec 20 1k 10Meg
setplot noise1
wrdata noise_rc.txt onoise_spectrum
setplot noise2
print onoise_total
.endc
.end
