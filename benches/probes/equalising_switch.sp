* equalising_switch   hv NMOS switch between detector gates at 0.9 V
*
* Slow corner at -40 C with the gate at the 1.08 V supply, then boosted to
* twice the supply. The switch sees 10 mV across it at the 0.9 V bias.

.lib cornerMOShv.lib mos_ss
.temp -40

vdrain  drain  0 0.91
vsource source 0 0.9
vgate   gate   0 1.08
xswitch drain gate source 0 sg13_hv_nmos w=2u l=0.45u ng=1

.control
set num_threads=1
op
let ron_supply_gate_ohm = 0.01 / -i(vdrain)
print ron_supply_gate_ohm
alter vgate dc = 2.16
op
let ron_boosted_gate_ohm = 0.01 / -i(vdrain)
print ron_boosted_gate_ohm
.endc
.end
