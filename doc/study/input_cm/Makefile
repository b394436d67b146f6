RUN ?= /tmp/study_input_cm
PDK_ROOT ?= /opt/pdk
KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

# process:temperature
CORNERS = tt:27 ss:125 ss:-40

.PHONY: run

# The kit .spiceinit loads the PSP OSDI models through $$PDK, which defaults
# to sky130A on this machine, so PDK is set for ngspice only.
run:
	mkdir -p $(RUN)
	cp $(KIT)/.spiceinit $(RUN)/.spiceinit
	set -e; for corner in $(CORNERS); do \
		process=$${corner%%:*}; temp=$${corner#*:}; \
		printf '.lib %s mos_%s\n.temp %s\n' $(KIT)/models/cornerMOSlv.lib $$process $$temp > $(RUN)/corner.inc; \
		log=$(RUN)/$${process}_$${temp}.log; \
		(cd $(RUN) && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b $(CURDIR)/tail_headroom.cir) > $$log 2>&1; \
		echo; echo "corner mos_$$process $$temp C"; \
		grep -E '^(tail |vcm_edge|[a-z]+_[0-9]+ = )' $$log; \
	done
