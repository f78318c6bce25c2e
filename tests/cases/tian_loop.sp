* ------------------------------------------------------------------------------
* tian_loop.sp    Two-pole loop of known gain for the probe
* ------------------------------------------------------------------------------

* forward side: node b loaded by rb, sensed by a two-pole amplifier
rb   b 0 10k
g1   0 p1 b 0 1m
r1   p1 0 100k
c1   p1 0 1.59155n
g2   0 p2 p1 0 1m
r2   p2 0 1k
c2   p2 0 {cpole2}
e3   o 0 p2 0 {-gain}
* return side: source resistance into node a
ra   o a 1k
* probe: V(b) - V(a) is the voltage source, the current source injects into b
vprobe b a dc 0 ac 1
iprobe 0 b dc 0 ac 0
.param gain=100 cpole2=15.9155p
.control
ac dec 100 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 10 100meg
wrdata tian_loop.dat ac1.v(a) ac1.v(b) ac2.i(vprobe)
.endc
.end
