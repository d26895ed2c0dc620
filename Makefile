PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main test unit signoff pending clean

all:

main:
	signoff sim signoff/pearc.toml clock --corner tt

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

test: unit pending signoff

clean:
	rm -rf build
