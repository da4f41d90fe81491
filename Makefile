# ISLET build and test entry points
JOBS ?= $(shell nproc)
BUILD := build/cmake
ISLET := build/bin/islet

.PHONY: run test deps build unit char-ci tool-checks signoff pending bench-engine clean

run: build
	$(ISLET) --jobs $(JOBS) run

test: build unit char-ci tool-checks signoff pending

deps:
	scripts/install-deps.sh

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

unit: build
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

char-ci: build
	$(ISLET) --jobs $(JOBS) char --sample ci

tool-checks: char-ci
	tests/tools/map_adder.sh
	for corner in tt ff ss; do \
	  tests/tools/check_nets.sh --cases tests/cases --lib build/lib/$$corner/islet_R_$$corner.lib \
	    --lib build/lib/$$corner/islet_L_$$corner.lib --lib build/lib/$$corner/islet_SL_$$corner.lib \
	    --logs build/tools/nets/$$corner || exit 1; \
	done

signoff: char-ci
	signoff run signoff/ci.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

bench-engine: build
	$(ISLET) bench-engine --cell INVx1_ASAP7_75t_R

clean:
	rm -rf build
