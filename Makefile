# =============================================================================
# Makefile  Build, test and characterise
# =============================================================================

BUILD   ?= build/release
JOBS    ?= $(shell nproc)
ISOCSM  := $(BUILD)/isocsm
BENCH   := $(BUILD)/bench/bench_ita_vs_newton
DIRECT  := $(BUILD)/bench/bench_direct_cost
PLAYBACK := $(BUILD)/bench/bench_playback_cost

# Paths under the root are hashed relative to it, so that a copy of the
# project finds the objects of this one in ccache
export CCACHE_BASEDIR := $(CURDIR)

.PHONY: all check lib release bench bench-cost bench-direct bench-playback fault-build fault-chain clean

all:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

# Unit tests and solver checks, then the figure of every case that may stand
# on the pending list, which ctest shows only for failed tests
check: all
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)
	grep -h '^case ' $(BUILD)/Testing/Temporary/LastTest.log

# Default cells at the default corners (cells/cells.toml, cells/corners.toml)
lib: all
	$(ISOCSM) characterise --jobs $(JOBS)

# Every cell and corner of the full configuration, its sign-off whole, the
# release report, and the release bars only when nothing is pending. The
# run is named as by make bench.
RELEASE_RUN = isocsm@$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo -dirty)
release: all
	$(ISOCSM) characterise --config signoff/isocsm.toml --jobs $(JOBS)
	$(ISOCSM) misses --config signoff/isocsm.toml
	signoff run signoff/isocsm.toml | tee build/signoff_release.txt
	tail -n 1 build/signoff_release.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'
	python3 scripts/release_report.py --run $(RELEASE_RUN) --config signoff/isocsm.toml \
	  --report build/signoff/isocsm/report.json --out reports/release.txt build/verify/run_*.json
	@if grep -Eqv '^[[:space:]]*(#|$$)' signoff/pending; then \
	  echo "release bars not run: signoff/pending holds $$(grep -Ecv '^[[:space:]]*(#|$$)' signoff/pending) rows"; \
	else \
	  signoff run signoff/isocsm.toml --release; \
	fi

# Fresh tree for a fault planted in a copy of the project, because a tree
# configured elsewhere keeps the original's absolute paths and rebuilds nothing
fault-build:
	rm -rf build/fault
	cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release
	cmake --build build/fault --target isocsm -j $(JOBS)

# The chain check on the fault tree's binary. signoff also runs it in a clean
# copy, where no build step comes first, so the tree is built where missing.
fault-chain:
	test -x build/fault/isocsm || $(MAKE) fault-build
	build/fault/isocsm validate chain

# ITA against full Newton. The run is named after HEAD, with -dirty when the
# tree has tracked or untracked changes, and the report is replaced only by a
# run that ends well.
bench: all
	mkdir -p reports
	$(BENCH) ita_vs_newton@$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo -dirty) \
	  > reports/ita_vs_newton.part || { rm -f reports/ita_vs_newton.part; exit 1; }
	mv reports/ita_vs_newton.part reports/ita_vs_newton.txt

# isocsm against the direct method, and playback against transistor-level
# transients, replaced as by make bench. Both runs take the name of the tree
# as make found it, because the first report dirties the tree for the
# second. The direct run takes tens of minutes, and `taskset -c N make
# bench-cost` holds it to one core.
ifneq ($(filter bench-cost bench-direct bench-playback,$(MAKECMDGOALS)),)
RUN_SUFFIX := @$(shell git rev-parse --short HEAD)$(shell test -z "$$(git status --porcelain)" || echo -dirty)
endif

bench-cost:
	$(MAKE) bench-direct RUN_SUFFIX=$(RUN_SUFFIX)
	$(MAKE) bench-playback RUN_SUFFIX=$(RUN_SUFFIX)

bench-direct: all
	mkdir -p reports
	$(DIRECT) direct_cost$(RUN_SUFFIX) $(ISOCSM) > reports/direct_cost.part || { rm -f reports/direct_cost.part; exit 1; }
	mv reports/direct_cost.part reports/direct_cost.txt
	cat reports/direct_cost.txt

bench-playback: all
	mkdir -p reports
	$(PLAYBACK) playback_cost$(RUN_SUFFIX) $(ISOCSM) > reports/playback_cost.part || { rm -f reports/playback_cost.part; exit 1; }
	mv reports/playback_cost.part reports/playback_cost.txt
	cat reports/playback_cost.txt

clean:
	rm -rf build
