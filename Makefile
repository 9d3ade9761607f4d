VENV := .venv
ENSUB := $(VENV)/bin/ensub
WORKERS ?= $(shell nproc)
REPORTS ?= build/reports
STAMP := $(VENV)/.installed

.PHONY: install run check clean

$(STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

install: $(STAMP)

run: install
	REPORTS=$(REPORTS) bash ci/full_run.sh $(WORKERS)

check: install
	bash ci/stages.sh $(WORKERS)

clean:
	rm -rf build
