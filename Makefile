CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/robustringclock.toml

.PHONY: run test unit signoff powerdown clean

# the whole oscillator at the typical corner
run:
	signoff sim $(CONFIG) clock --corner typical --samples 0
	signoff sim $(CONFIG) power --corner typical --samples 0

unit:
	tclsh tests/all.tcl

# unit tests, then sign-off on every configuration, then the power-down bounds
# read from the startup bench's logs
test:
	@mkdir -p build; start=$$(date +%s); status=0; \
	tclsh tests/all.tcl || status=1; \
	for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
		verdict=$$(tail -n 1 build/signoff_$$(basename $$config .toml).log); \
		case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; \
	tclsh tests/powerdown.tcl build/signoff/robustringclock/spec/startup || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
