# jerwin: make runs the whole circuit at typical, make test runs every check

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: function test procedures signoff tools clean hysteresis-levels crossings layout layout-plot

function: tools layout
	signoff sim signoff/jerwin.toml function --corner tt

test: procedures layout signoff

procedures: tools
	tclsh tests/run.tcl

signoff: tools layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# records outside ci: hysteresis against the holder's level, and the crossings
RECORDS := records/records.toml
CROSSINGS := ss_high_supply ff_low_supply sf_low_supply fs_low_supply ss_fast_passives ff_slow_passives

hysteresis-levels: tools
	signoff sim $(RECORDS) hysteresis --corner tt -j 2 --out build/hysteresis_fixed --at holder_na=10,20,40
	for level in 10 20 40; do \
		signoff sim $(RECORDS) hysteresis --corner tt -j 1 --out build/hysteresis_scaled_$$level \
			--at holder_na=$$level --at ibias_na=$$level || exit 1; \
	done

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: tools layout
	signoff sim $(RECORDS) startup stability selection handover hysteresis --corner $* -j 1 \
		--out build/crossings_$*

# drawn core, and its picture for the docs
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: tools
	@test -f "$(MAGICRC)" || { echo "no magic setup for sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@mkdir -p build/layout && rm -f build/layout/wta_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wta_core.tcl < /dev/null > build/layout.log 2>&1 || \
		{ tail -20 build/layout.log; exit 1; }
	@test -s build/layout/wta_core.gds

layout-plot: layout
	klayout -zz -r layout/plot.py

tools:
	@for tool in signoff ngspice iverilog vvp tclsh magic; do \
		command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

clean:
	rm -rf build
