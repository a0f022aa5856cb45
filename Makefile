# peakcurrent-bench: `make` characterises the nine cells at tt, writes per-cell
# Liberty, merges them into one library per corner and checks it.
# CORNER=ss|ff for the other kit corners, CORNER=<kit library PVT> (typ_1p50V_25C,
# slow_1p35V_125C, fast_1p65V_m40C, ...) for any of the six kit libraries, CORNER=sf|fs for the
# skewed MOS corners (no kit reference); JOBS=N for the number of ngspice processes;
# CONFIG: the run configuration, by default the kit's grids refined where OpenSTA's
# interpolation needs it (reports/timing.md); CONFIG= (empty) for the kit's 7x7 grids.
# CELLS: cell names or one set, nine (the default), library (every characterised cell
# without state), sequential, all; `make library` is `make CELLS=library`.
PY      ?= python3
CORNER  ?= tt
CONFIG  ?= src/peakcurrent/config_files/grid_refined.toml
BUILD   ?= build
JOBS    ?=
CELLS   ?=
PC       = $(PY) -m peakcurrent.cli
BUILDARG = --build $(BUILD)
JOBSARG  = $(if $(JOBS),--jobs $(JOBS),)
CFGARG   = $(if $(CONFIG),--config $(CONFIG),) $(if $(CELLS),--cells $(CELLS),)
LIBNAME  = $(shell PYTHONPATH=src $(PY) -c "from peakcurrent.kit.corners import get_corner; print(get_corner('$(CORNER)').library_name)")
MERGED   = $(BUILD)/lib/$(CORNER)/$(LIBNAME).lib

.PHONY: all library characterize limits liberty merge check report sample corners pvts designs test unmet release clean \
	sequential sequential-pvts

all: check

# every characterised kit cell without state (peakcurrent cells), at CORNER
library:
	$(MAKE) check CELLS=library

characterize:
	$(PC) characterize $(BUILDARG) --corner $(CORNER) $(CFGARG) $(JOBSARG)

# max_capacitance (slew and current density) and em tables, by ngspice root finding
limits: characterize
	$(PC) limits derive $(BUILDARG) --corner $(CORNER) $(CFGARG) $(JOBSARG)

liberty: limits
	$(PC) liberty $(BUILDARG) --corner $(CORNER) $(CFGARG)

$(MERGED) merge: liberty
	$(PC) merge $(BUILDARG) --corner $(CORNER) $(CFGARG)

check: merge
	$(PC) check $(BUILDARG) --yosys $(MERGED)

report:
	$(PC) report $(BUILDARG) --corner $(CORNER) $(CFGARG)

# the committed sample: the merged tt library of the last `make` (run `make` first), gzipped
# (its CCS vectors make it ~10 x the NLDM tables; OpenSTA and Yosys read .lib.gz as it is)
# SAMPLEDIR=samples/pvt for the other corners' nine-cell samples, samples/library for the
# whole library (make sample CELLS=library BUILD=build/library SAMPLEDIR=samples/library)
SAMPLEDIR ?= samples
sample:
	$(PC) check $(BUILDARG) --yosys $(MERGED)
	mkdir -p $(SAMPLEDIR)
	gzip -9 -n -c $(MERGED) > $(SAMPLEDIR)/$(LIBNAME).lib.gz.tmp && mv $(SAMPLEDIR)/$(LIBNAME).lib.gz.tmp $(SAMPLEDIR)/$(LIBNAME).lib.gz
	rm -f $(SAMPLEDIR)/$(LIBNAME).lib

corners:
	$(MAKE) check report CORNER=tt
	$(MAKE) check report CORNER=ss
	$(MAKE) check report CORNER=ff

# the six kit libraries and the two skewed MOS corners, each checked and reported
PVTS = typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C sf fs
pvts:
	for c in $(PVTS); do $(MAKE) check report CORNER=$$c || exit 1; done

# the kit's sequential cells (flip-flops, latches, clock gates) at CORNER: characterised (timed)
# under $(SEQBUILD), then reports/accuracy_sequential_$(CORNER).md (against the corner's kit library,
# every written check and internal_power group played back in ngspice); SEQCONFIG=tests/cases/seq_sample.toml for the CI's
# reduced sample. sequential-pvts: the six kit libraries.
SEQCONFIG ?= src/peakcurrent/config_files/sequential.toml
SEQBUILD  ?= $(BUILD)/seq
sequential:
	$(PY) -m peakcurrent.sequential run --corner $(CORNER) --config $(SEQCONFIG) --build $(SEQBUILD) $(JOBSARG)
	$(PY) -m peakcurrent.sequential report --corner $(CORNER) --config $(SEQCONFIG) --build $(SEQBUILD) $(JOBSARG) \
		--out reports/accuracy_sequential_$(CORNER).md

KIT_PVTS = typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C
sequential-pvts:
	for c in $(KIT_PVTS); do $(MAKE) sequential CORNER=$$c || exit 1; done

# the three designs mapped onto our typical library, timed with ours and the kit's at three PVTs
designs:
	$(PC) designs

# the test command of the README and of CI: install, then the whole suite, then the list
# of figures not yet met (every row, even when green); the exit status is pytest's
test:
	$(PY) -m pip install -q -e '.[scale]'
	$(PY) -m pytest -q; status=$$?; $(PC) unmet --root .; exit $$status

# the figures not yet met (UNMET.toml)
unmet:
	$(PC) unmet --root .

# sdist + wheel under dist/, the version, tag v<version>: refused while UNMET.toml has a row
release:
	$(PC) release --root .

clean:
	rm -rf $(BUILD)
