PDK_ROOT ?= /opt/pdk
NGSPICE ?= ngspice
BUILD ?= ../../build/coefficients
export PDK_ROOT

# Locked corners
CORNERS = tt ss_cold ss_hot ff_cold ff_hot
section_tt = tt
section_ss_cold = ss
section_ss_hot = ss
section_ff_cold = ff
section_ff_hot = ff
temperature_tt = 27
temperature_ss_cold = -40
temperature_ss_hot = 125
temperature_ff_cold = -40
temperature_ff_hot = 125

# Input devices of the stage as finger count x length, one run each
INPUTS = 8x0.5 4x0.5 8x0.25
fingers = $(word 1,$(subst x, ,$(1)))
length = $(word 2,$(subst x, ,$(1)))

# Runs in table order
JOBS = $(foreach corner,$(CORNERS),$(corner)-device $(corner)-mismatch $(foreach input,$(INPUTS),$(corner)-stage-$(input)))
ROWS = $(JOBS:%=$(BUILD)/%/rows.txt)

.PHONY: all clean
.DELETE_ON_ERROR:

all: coefficients.txt

# One run folder per job
# The deck is copied with its .lib section, corner, temperature and stage input rewritten.
# A run that prints no rows fails, so a deck error cannot leave a corner out of the table.
define run
$(BUILD)/$(1)-$(2)/rows.txt: $(3) .spiceinit
	@mkdir -p $$(@D)
	sed -e 's|sky130.lib.spice tt|sky130.lib.spice $(section_$(1))|' \
	    -e 's|^set corner = tt$$$$|set corner = $(1)|' \
	    -e 's|^set temperature = 27$$$$|set temperature = $(temperature_$(1))|' \
	    -e 's|^set fingers = 8$$$$|set fingers = $(4)|' \
	    -e 's|^set length = 0.5$$$$|set length = $(5)|' $(3) > $$(@D)/deck.sp
	cp .spiceinit $$(@D)/.spiceinit
	cd $$(@D) && $(NGSPICE) -b deck.sp > log.txt 2> errors.txt
	sed -n 's/^row //p' $$(@D)/log.txt > $$@
	test -s $$@
endef

$(foreach corner,$(CORNERS),$(eval $(call run,$(corner),device,device.sp,)))
$(foreach corner,$(CORNERS),$(eval $(call run,$(corner),mismatch,mismatch.sp,)))
$(foreach corner,$(CORNERS),$(foreach input,$(INPUTS),$(eval $(call run,$(corner),stage-$(input),stage.sp,$(call fingers,$(input)),$(call length,$(input))))))

# Table
# Values are rewritten with six significant digits, and a row that is not five fields with a number last stops the build.
coefficients.txt: $(ROWS) header.txt
	{ sed "s|@NGSPICE@|$$($(NGSPICE) -v | grep -o 'ngspice-[0-9]*' | head -n 1)|" header.txt; \
	  for rows in $(ROWS); do cat $$rows; done | awk ' \
	    NF != 5 || $$5 !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$$/ { print "bad row: " $$0 > "/dev/stderr"; failed = 1; exit 1 } \
	    { printf "%s %s %s %s %.5e\n", $$1, $$2, $$3, $$4, $$5 } \
	    END { exit failed }'; } > $@.tmp
	mv $@.tmp $@

clean:
	rm -rf $(BUILD)
