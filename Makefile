# havstep: layouts, netlists, tests and sign-off

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS := prims pulser
CELL ?= sw_p_w40_f8_l0p5_rn
CORNER ?= tt
BENCH ?= switch
CONFIG := $(if $(filter pulser,$(CELL)),pulser,prims)

.PHONY: all prims ringcheck test hand check signoff pending drc lvs pex sim clean

all: prims

# every example instance of the hav commands, with its SPICE view
prims: build/prims.cells

build/prims.cells: cells/prims.tcl signoff/prims.toml $(wildcard tcl/hav/*.tcl leaf/*.mag)
	@rm -rf build/mag build/spice; mkdir -p build
	HAV_DO=build HAV_LIST=cells/prims.tcl HAV_OUT=$@ HAV_TOML=signoff/prims.toml \
		$(MAGIC) tcl/magic.tcl > build/prims.log 2>&1 || { tail -5 build/prims.log; rm -f $@; exit 1; }
	@grep '^built' build/prims.log

ringcheck: build/prims.cells
	HAV_DO=ringcheck HAV_CELLS="$$(cat build/prims.cells)" $(MAGIC) tcl/magic.tcl > build/ringcheck.log 2>&1 \
		|| { grep -h '^error' build/ringcheck.log; exit 1; }
	@grep '^ring check' build/ringcheck.log

test: build/prims.cells
	HAV_DO=test $(MAGIC) tcl/magic.tcl 2>&1 | tee build/test.log | grep -v '^\(Cell\|Loading\|Processing\)'; \
		grep -q '^[0-9]* passed, 0 failed' build/test.log

# the hand calculations read the report of the last prims run
hand:
	tclsh tests/hand.tcl ron
	tclsh tests/hand.tcl cap

signoff: prims
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
		if [ $$config = prims ]; then $(MAKE) --no-print-directory hand || status=1; fi; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: prims test ringcheck
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
		$(MAKE) --no-print-directory pending; exit $$status

drc lvs:
	signoff run signoff/$(CONFIG).toml --only $@ -v

pex:
	signoff extract signoff/$(CONFIG).toml $(CELL)

sim:
	signoff sim signoff/$(CONFIG).toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
