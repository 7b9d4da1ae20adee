# =============================================================================
# Makefile  Build, test and characterise
# =============================================================================

BUILD   ?= build/release
JOBS    ?= $(shell nproc)
ISOCSM  := $(BUILD)/isocsm

.PHONY: all check lib release clean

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

# Every corner of the full configuration, then the release bars
release: all
	$(ISOCSM) characterise --config signoff/isocsm.toml --jobs $(JOBS)
	signoff run signoff/isocsm.toml --release

clean:
	rm -rf build
