VENV := .venv
ENSUB := $(VENV)/bin/ensub
WORKERS ?= $(shell nproc)
STAMP := $(VENV)/.installed

.PHONY: install run check clean

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

install: $(STAMP)

run: install
	$(ENSUB) --config configs/ensub.toml --workers $(WORKERS) run

check: install
	bash ci/stages.sh $(WORKERS)

clean:
	rm -rf build
