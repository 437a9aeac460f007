CONFIG := signoff/rawiqmodulator.toml
MODE ?= hi
CORNER ?= tt
TEMP ?= 27
SEED ?= 1
PYTHON ?= python3

# process corner to the configuration's corner of that process
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_ss_cold := ss_cold
corner_ff_hot := ff_hot
CORNER_NAME = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff, not '$(CORNER)'))

AT_CORNER = --corner $(CORNER_NAME) --at temp=$(TEMP) --samples 0

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim lo-sweep mc power headroom test pytest signoff check-mode

check-mode:
	@case "$(MODE)" in hi|lo) ;; *) echo "MODE must be hi or lo, not '$(MODE)'" >&2; exit 2;; esac

sim: check-mode
	signoff sim $(CONFIG) tx_$(MODE) $(AT_CORNER)

lo-sweep: check-mode
	signoff sim $(CONFIG) sweep_$(MODE) $(AT_CORNER)

mc:
	signoff sim $(CONFIG) tx_hi tx_lo --corner tt --samples 16 --seed $(SEED)

power:
	signoff sim $(CONFIG) power $(AT_CORNER)

headroom:
	signoff sim $(CONFIG) headroom $(AT_CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
