# jerwin: make runs the whole circuit at typical, make test runs every check

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: function test procedures signoff tools clean

function: tools
	signoff sim signoff/jerwin.toml function --corner tt

test: procedures signoff

procedures: tools
	tclsh tests/run.tcl

signoff: tools
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

tools:
	@for tool in signoff ngspice iverilog vvp tclsh; do \
		command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

clean:
	rm -rf build
