* source-gate voltage of a stage-1 device at VREF/2 input, bulk on the supply and on the source
.lib {{ models }} {{ corner }}
.temp {{ temp }}

vsup sup 0 {{ vdd }}
vgate gate 0 {{ vdd / 2 }}
vdrain drain 0 0.5
isupply sup src_supply {{ current }}
isource sup src_source {{ current }}
xmsupply drain gate src_supply sup sky130_fd_pr__pfet_g5v0d10v5 L={{ length }} W={{ width }} nf=1
xmsource drain gate src_source src_source sky130_fd_pr__pfet_g5v0d10v5 L={{ length }} W={{ width }} nf=1

.control
set num_threads=1
op
let tail_bulk_supply = {{ vdd }} - v(src_supply)
let tail_bulk_source = {{ vdd }} - v(src_source)
print tail_bulk_supply tail_bulk_source
.endc
.end
