PYTHON_SYS ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER := tt_025C_1v80
CELLS := dfxtp_4 dfrtp_1
WORKERS ?= $(shell nproc)
SAMPLE := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' config/sample.toml | tr -d '",')

.PHONY: all venv fresh merge release sample signoff histogram review bench test clean

all: fresh merge

$(VENV)/done: requirements.txt
	$(PYTHON_SYS) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

fresh: venv
	$(PYTHON) -m fidal fresh --corner $(CORNER) --workers $(WORKERS) --log reports/run_$(CORNER).txt $(CELLS)

merge: venv
	$(PYTHON) -m fidal merge --corner $(CORNER)

# copies the built per-cell files into lib/ for committing
release:
	cp $(foreach cell,$(CELLS),build/lib/$(CORNER)/sky130_fd_sc_hd__$(cell).lib) lib/$(CORNER)/

sample: venv
	$(PYTHON) -m fidal fresh --corner $(CORNER) --workers $(WORKERS) $(SAMPLE)

signoff:
	signoff run signoff/fidal.toml

histogram: venv
	$(PYTHON) -m fidal.report.histogram --corner $(CORNER) --out reports/histogram_$(CORNER).txt

review: venv
	$(PYTHON) -m fidal.report.review --corner $(CORNER) --workers $(WORKERS) --out reports/review_$(CORNER).txt

bench: venv
	$(PYTHON) -m fidal.report.bench --corner $(CORNER) --run-log reports/run_$(CORNER).txt --out reports/benchmark.md

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
