* offset: amplifier in unity gain at three common-mode points
.include spice/amp.spice

.param cmpoint=0

* supplies, reference and input
VDD VDD 0 {vdd}
VREFS VREFS 0 {vdd/2}
RVREF VREFS VREF 100
VCM CM 0 {vdd/2 + cmpoint*(vdd/2 - 0.1)}
RINP CM INP 1k

Xamp VDD 0 INP OUT OUT VSTEER VTAIL amp
RLOAD OUT VREF 10k
CLOAD OUT 0 10p

.control
set num_threads=1
op
let vos = 1e3*(v(out) - v(inp))
echo "vos_mv = $&vos"
.endc
.end
