# ============================================================
# Makefile  Set-up, the CI sample and its tests
# ============================================================
BUILD    := build/cmake
JOBS     := 2
CORNER   := tt
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: deps build lib test signoff clean

deps:
	bash scripts/install-deps.sh

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

# Main job: characterise the CI sample, write its Liberty and its CSM table files
lib: build
	$(BUILD)/cupring flows/characterise.tcl $(CORNER) config/cells.ci
	$(BUILD)/cupring flows/characterise_csm.tcl $(CORNER) config/cells.ci

# Unit tests, then the written Liberty through OpenSTA and Yosys
test: lib
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

signoff: lib
	signoff run signoff/cupring.toml

clean:
	rm -rf build
