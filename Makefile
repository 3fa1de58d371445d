# cinchclock

SIGNOFF_CONFIG := signoff/cinchclock.toml
CORE_CONFIG := signoff/cinchclock_core.toml
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := vtoi replica_bias delay_cell gm_cell combiner current_amp i2cmos duty_loop park_delay
NETLISTS := $(LEAVES:%=build/%.spice)
COSIM := build/rtl/wake_sequencer_cosim.so

CORNER ?= slow
VDD ?= 1.08
TEMP ?= -40
SAMPLES ?= 10

.PHONY: build typ corners mc wake test signoff clean layout pex model datasheet picture sequencer flow

build: $(NETLISTS) $(COSIM) build/layout/vco_core.gds

build/%.spice: xschem/%.sch xschem/netlist.sh
	bash xschem/netlist.sh $* build

$(COSIM): rtl/wake_sequencer.sv rtl/wake_sequencer_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh build/rtl

# run the benches at typical: frequency against VCTRL, supply current, duty cycle
typ: build
	signoff sim $(SIGNOFF_CONFIG) span linearity duty supply function --corner typ --samples 0

# run the same benches and the wake, power-down and loop benches at slow and fast
corners: build
	signoff sim $(SIGNOFF_CONFIG) span duty function wake pd stability --corner slow,fast --samples 0

# run the fixed-seed mismatch benches at one supply and temperature
mc: build
	signoff sim $(SIGNOFF_CONFIG) startup duty --corner $(CORNER) --samples $(SAMPLES) --at vdd=$(VDD) --at temp=$(TEMP)

# release PD and report the first edge, settling and READY
wake: build
	signoff sim $(SIGNOFF_CONFIG) wake --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

test: build
	python3 -m pytest -q tests

signoff: build
	signoff run $(SIGNOFF_CONFIG)

# draw the core and its picture, then check it with DRC and LVS
layout: build/layout/vco_core.gds
	signoff run $(CORE_CONFIG) --only drc,lvs

# copy the layout picture that layout/picture.py draws into the documents
picture: build/layout/vco_core.gds
	cp build/layout/vco_core.png doc/vco_core_layout.png

build/layout/vco_core.gds: layout/vco_core.tcl
	$(MAGIC) layout/vco_core.tcl
	$(PYTHON_EXE) layout/picture.py

# extract the core and rerun its bench and the macro benches on it
pex: build build/layout/vco_core.gds
	signoff extract $(CORE_CONFIG) vco_core
	signoff run $(CORE_CONFIG)
	signoff sim $(SIGNOFF_CONFIG) span duty function --corner typ,slow,fast --samples 0

# fit the Python model at each corner and compare it with the macro
model: build
	signoff sim $(SIGNOFF_CONFIG) model --corner typ,slow,fast
	python3 -m cinchclock.model_report build/signoff/cinchclock.sim.model/spec/model

# draw the datasheet plots and write its results table from the sign-off runs
datasheet:
	python3 doc/datasheet.py --spec build/signoff/cinchclock/spec --core-spec build/signoff/cinchclock_core/spec

# run the wake sequencer's self-checking bench and reset test in Icarus
sequencer:
	bash rtl/tb/run_sequencer.sh

# run the wake sequencer through ORFS and time it at the slow and fast corners
flow:
	bash flow/run.sh

clean:
	rm -rf build
