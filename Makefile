DATA_PARAMS = .param data_start=100n bit_time=0.8n data_seed=1 data_bits=825 i_high=10u edge_time=100p

.PHONY: burst test unit layout signoff corners crossings plots layout_plots

# MAIN JOB
burst:
	signoff sim signoff/hemrx.toml burst --corner tt --out build/burst

# CI
test: unit layout signoff

unit:
	tclsh tests/run.tcl

signoff:
	@status=0; \
	signoff run signoff/limiters.toml || status=$$?; \
	signoff run signoff/hemrx.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# LAYOUT
# Each drawn block is built from its Magic script into build/layout.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS = $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl ip/%.spice
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
		|| { cat $*.log; exit 1; }
	test -s $@ || { cat build/layout/$*.log; echo "layout: $* wrote no GDS"; exit 1; }

# Outside CI: the ac bench at the five corners
corners:
	signoff sim signoff/hemrx.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/corners

# Outside CI: each block's shortest bench at the crossing corners
CROSSINGS = ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_low_hot,ss_high_cold,sf_low_cold,fs_low_hot,fs_high_cold
crossings:
	signoff sim bench/crossings.toml tia bias limiter1 limiter2 buffer offset_loop headroom \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

# GENERATED
bench/burst_data.inc: scripts/prbs7.tcl Makefile
	tclsh scripts/prbs7.tcl "$(DATA_PARAMS)" $@

# Outside CI: plots for the documents, from one run of each bench at tt
plots:
	signoff sim signoff/hemrx.toml ac burst --corner tt --samples 0 --out build/plots
	tclsh scripts/plots.tcl build/plots

# Outside CI: a picture of each drawn block
layout_plots: layout
	for cell in $(patsubst build/layout/%.gds,%,$(LAYOUTS)); do \
		tclsh scripts/layout_png.tcl build/layout/$$cell.gds $$cell doc/$${cell}_layout.png || exit 1; \
	done
