CARGO ?= cargo
PARAMS ?= params/library.toml

.PHONY: all test clean

all:
	$(CARGO) run --release --locked --quiet -- build --params $(PARAMS) --out build

# The sign-off runs on the views that `all` has just written.
test: all
	$(CARGO) test --release --locked
	signoff run signoff/comparator.toml

clean:
	rm -rf build target
