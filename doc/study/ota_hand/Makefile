RUN ?= /tmp/study_ota_hand
PDK_ROOT ?= /opt/pdk
KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
BENCHES = $(abspath ../../../benches)

# name:mos:res:cap:temperature
CORNERS = tt:tt:typ:typ:27 slow:ss:wcs:wcs:125 fast:ff:bcs:bcs:-40 cross:ss:bcs:wcs:125

.PHONY: run detail range

# Each deck is written into RUN as its source with the signoff header put
# after the title line. The kit .spiceinit loads the PSP OSDI models through
# $$PDK, which defaults to sky130A on this machine, so PDK is set for ngspice only.
define simulate
	mkdir -p $(RUN)
	cp $(KIT)/.spiceinit $(RUN)/.spiceinit
	set -e; for corner in $(1); do \
		set -- $$(echo $$corner | tr : " "); name=$$1 mos=$$2 res=$$3 cap=$$4 temp=$$5; \
		for source in $(2); do \
			deck=$(RUN)/$$(basename $$source .sp)_$$name.cir; \
			{ head -1 $$source; \
			  echo ".param vdd=1.2"; \
			  echo ".lib $(KIT)/models/cornerMOSlv.lib mos_$$mos"; \
			  echo ".lib $(KIT)/models/cornerRES.lib res_$$res"; \
			  echo ".lib $(KIT)/models/cornerCAP.lib cap_$$cap"; \
			  echo ".temp $$temp"; \
			  echo ".include $(CURDIR)/ota_fd.spice"; \
			  tail -n +2 $$source; } > $$deck; \
			(cd $(RUN) && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b $$deck) > $${deck%.cir}.log 2>&1; \
			echo "$$name $$(basename $$source .sp)"; \
			grep -E $(3) $${deck%.cir}.log; \
		done; \
	done
endef

run:
	@$(call simulate,$(CORNERS),$(BENCHES)/op.sp $(BENCHES)/loop_dm.sp $(BENCHES)/loop_cm.sp,'^(idd_ua|vocm_err_mv|gain_db|ugf_mhz|pm_deg) ')

detail:
	@$(call simulate,$(CORNERS),devices.sp,'^(x|device)')

range:
	@$(call simulate,$(CORNERS),cmfb_range.sp,'^(Index|[0-9]+\s)')
