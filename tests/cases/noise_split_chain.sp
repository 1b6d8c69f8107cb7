resistor noise of known split, written for the noise split tests
* a current input meets a 10 kohm chain of three pieces and a 30 kohm pair to ground
* every resistor's input noise power is 4kT times its share of the chain over the chain's
* resistance squared, so the chain takes three quarters and each half of the pair one eighth
* the chain's inner joint carries a wiring capacitor, and the pair's joint is a port

.subckt chain top bottom
ra top j1 2k
rb j1 j2 3k
rc j2 bottom 5k
cj1 j1 bottom 1f
.ends chain

.subckt pair a mid b
rd a mid 15k
re mid b 15k
.ends pair

.subckt front in vss
xchain in vss chain
xpair in tap vss pair
ctap tap vss 1f
.ends front

iin 0 in dc 0 ac 1
xfront in 0 front

.control
noise v(in) iin dec 10 1k 1meg 1
setplot previous
set filetype=binary
write noise_spectra.raw
setplot noise2
print all > noise_print.txt
.endc
.end
