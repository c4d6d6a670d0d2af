* loaded_loop: two-pole amplifier driving its own input through 10k and 4p into 10k and 2p
.param gain=3000

* amplifier, inverting, poles at 1 kHz and 1 MHz
Eamp n1 0 amp 0 {-gain}
R1 n1 p1 1k
C1 p1 0 159.155n
Ebuf1 n2 0 p1 0 1
R2 n2 p2 1k
C2 p2 0 159.155p
Ebuf2 drive 0 p2 0 1

* source and load impedance at the injection point
Rsource drive return 10k
Csource drive return 4p
Rload amp 0 10k
Cload amp 0 2p

Vprobe amp return dc 0 ac 1
Iinj 0 amp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter @vprobe[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 1 1g
let tv = -v(return) / v(amp)
set voltage_plot = $curplot

alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
let ti = i(vprobe) / (1 - i(vprobe))
let tv = {$voltage_plot}.tv

wrdata loop_loaded.dat tv ti
.endc
.end
