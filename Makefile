CARGO ?= cargo
SIGNOFF ?= signoff
VICTILE := target/release/victile
BUILD := build
SOURCES := Cargo.toml Cargo.lock $(shell find src tech -type f)
INPAIR := array --unit sg13_lv_nmos:w=2u,l=0.5u --pattern ABBA/BAAB --dummies 1 --ring ptap

.PHONY: all views test signoff bench clean

all: views

$(VICTILE): $(SOURCES)
	$(CARGO) build --release --locked

$(BUILD):
	mkdir -p $@

views: $(BUILD)/inpair.gds

$(BUILD)/inpair.gds: $(VICTILE) | $(BUILD)
	$(VICTILE) $(INPAIR) -o $(BUILD)/inpair

# signoff's verdict decides the exit status, and the pending list is printed
# whatever the verdict
test: views
	$(CARGO) test --release --locked
	$(SIGNOFF) lock
	$(SIGNOFF) run signoff/ota_fd.toml; status=$$?; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff: views
	$(SIGNOFF) run signoff/ota_fd.toml

bench: $(VICTILE) | $(BUILD)
	@mkdir -p $(BUILD)/bench
	@runs=200; start=$$(date +%s%N); \
	for i in $$(seq $$runs); do $(VICTILE) $(INPAIR) -o $(BUILD)/bench/inpair >/dev/null || exit 1; done; \
	end=$$(date +%s%N); \
	echo "victile array (inpair): $$(( (end - start) / runs / 1000 )) us per run, mean of $$runs runs"

clean:
	rm -rf $(BUILD)
