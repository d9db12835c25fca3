PYTHON_SYS ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER := tt_025C_1v80
# the released cells; a described cell held back stands on signoff/pending
CELLS := dfxtp_4 dfrtp_1 sdfxtp_2 edfxtp_1 dlxtn_1 dlclkp_1
FLAVOURS := plain extracted
WORKERS ?= $(shell nproc)
# a list of one flavour's section of the CI sample: its cells, or its named ages
sample_of = $(shell awk '/^\[/ { here = ($$0 == "[$(1)]") } here && /^$(2) *=/' config/sample.toml | \
	sed 's/^$(2) *= *\[\(.*\)\]/\1/' | tr -d '",')
SAMPLE_plain := $(call sample_of,plain,cells)
SAMPLE_extracted := $(call sample_of,extracted,cells)
SAMPLE_AGES_extracted := $(call sample_of,extracted,ages)
# the aged corners that lib/ holds
AGED := $(patsubst lib/extracted/%,%,$(wildcard lib/extracted/$(CORNER)_*))

# report and release names: the plain flavour keeps the names of the first releases
tag = $(if $(filter plain,$(1)),$(CORNER),$(1)_$(CORNER))
released = $(if $(filter plain,$(1)),lib/$(CORNER),lib/$(1)/$(CORNER))
indices = $(if $(filter plain,$(1)),lib/index,lib/$(1)/index)

.PHONY: all venv netlists fresh merge release sample signoff stress crosscheck guideline release-ageing histogram review \
	bench aged-corners sample-ages-extracted verify-aged aged-report \
	test clean cells \
	corner \
	$(foreach f,$(FLAVOURS),fresh-$(f) merge-$(f) release-$(f) sample-$(f) sample-cells-$(f) signoff-$(f) verify-$(f) \
	window-$(f) bench-$(f))

all: fresh merge

$(VENV)/done: requirements.txt
	$(PYTHON_SYS) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

netlists: venv
	$(PYTHON) -m fidal kit $(CELLS)

fresh: $(foreach f,$(FLAVOURS),fresh-$(f))
merge: $(foreach f,$(FLAVOURS),merge-$(f))
release: $(foreach f,$(FLAVOURS),release-$(f))
sample: $(foreach f,$(FLAVOURS),sample-$(f))
signoff: $(foreach f,$(FLAVOURS),signoff-$(f))

# refined from the kit's grids; the log names the transients of the last release's log table by table
$(foreach f,$(FLAVOURS),fresh-$(f)): fresh-%: netlists
	$(PYTHON) -m fidal fresh --flavour $* --corner $(CORNER) --workers $(WORKERS) \
		--log reports/run_$(call tag,$*).txt \
		$(addprefix --against ,$(wildcard reports/run_$(call tag,$*).txt)) $(CELLS)

$(foreach f,$(FLAVOURS),merge-$(f)): merge-%: venv
	$(PYTHON) -m fidal merge --flavour $* --corner $(CORNER)

# copies the built per-cell files and their indices into lib/ for committing
$(foreach f,$(FLAVOURS),release-$(f)): release-%:
	mkdir -p $(call released,$*) $(call indices,$*)
	cp $(foreach cell,$(CELLS),build/lib/$*/$(CORNER)/sky130_fd_sc_hd__$(cell).lib) $(call released,$*)/
	cp $(foreach cell,$(CELLS),build/index/$*/$(cell).json) $(call indices,$*)/

# rebuilt from the committed index of each sample cell, which must exist and gain no point, and
# held to the committed file entry for entry
$(foreach f,$(FLAVOURS),sample-$(f)): sample-%: netlists
	$(PYTHON) -m fidal fresh --flavour $* --corner $(CORNER) --workers $(WORKERS) \
		$(foreach age,$(SAMPLE_AGES_$*),--age $(age)) \
		$(foreach cell,$(SAMPLE_$*),--index $(call indices,$*)/$(cell).json) $(SAMPLE_$*)
	$(foreach corner,$(CORNER) $(addprefix $(CORNER)_,$(SAMPLE_AGES_$*)),\
		$(PYTHON) -m fidal.liberty.compare --flavour $* --corner $(corner) $(SAMPLE_$*) &&) true

signoff-plain:
	signoff run signoff/fidal.toml

signoff-extracted:
	signoff run signoff/fidal_extracted.toml

$(foreach f,$(FLAVOURS),verify-$(f)): verify-%: netlists
	$(PYTHON) -m fidal.report.verify --flavour $* --corner $(CORNER) --workers $(WORKERS) \
		--out reports/constraints_$(call tag,$*).txt $(CELLS)

$(foreach f,$(FLAVOURS),window-$(f)): window-%: netlists
	$(PYTHON) -m fidal.report.window --flavour $* --corner $(CORNER) --workers $(WORKERS) \
		--out reports/window_$(call tag,$*).txt $(CELLS)

# hot-carrier stress of every cell under config/ageing.toml, on the extracted netlists; each cell's
# trajectory and report go to build/ageing
stress: netlists
	$(PYTHON) -m fidal stress --workers $(WORKERS) $(CELLS)

# delvto against a gate-series source at the largest shift of the trajectories; a miss is printed
crosscheck: venv
	$(PYTHON) -m fidal.ageing.crosscheck --workers $(WORKERS) --out build/ageing/crosscheck.txt

# the guideline estimate of every arc's delay change, in reports/guideline_CORNER.txt
guideline: venv
	$(PYTHON) -m fidal.ageing.guideline --corner $(CORNER) --workers $(WORKERS) $(CELLS)

# copies the stress reports and the cross-check into reports/ageing for committing
release-ageing:
	mkdir -p reports/ageing
	cp $(foreach cell,$(CELLS),build/ageing/$(cell).txt) build/ageing/crosscheck.txt reports/ageing/

histogram: venv
	$(PYTHON) -m fidal.report.histogram --corner $(CORNER) --out reports/histogram_$(CORNER).txt

review: netlists
	$(PYTHON) -m fidal.report.review --corner $(CORNER) --workers $(WORKERS) --out reports/review_$(CORNER).txt

bench: bench-plain

$(foreach f,$(FLAVOURS),bench-$(f)): bench-%: netlists
	$(PYTHON) -m fidal.report.bench --flavour $* --corner $(CORNER) \
		--run-log reports/run_$(call tag,$*).txt --out reports/benchmark$(if $(filter plain,$*),,_$*).md

cells:
	@echo $(CELLS)

$(foreach f,$(FLAVOURS),sample-cells-$(f)): sample-cells-%:
	@echo $(SAMPLE_$*)

corner:
	@echo $(CORNER)

aged-corners:
	@echo $(AGED)

sample-ages-extracted:
	@echo $(SAMPLE_AGES_extracted)

# aged against fresh extracted tables at every aged corner that lib/ holds
aged-report: venv
	$(foreach corner,$(AGED),$(PYTHON) -m fidal.report.aged --corner $(CORNER) --age $(patsubst $(CORNER)_%,%,$(corner)) \
		--out reports/aged_$(corner).txt > /dev/null &&) true

# the unseen-point check on every aged corner that lib/ holds, for its released cells
verify-aged: netlists
	$(foreach corner,$(AGED),$(PYTHON) -m fidal.report.verify --flavour extracted --corner $(corner) \
		--workers $(WORKERS) --out reports/constraints_extracted_$(corner).txt \
		$(patsubst lib/extracted/$(corner)/sky130_fd_sc_hd__%.lib,%,$(wildcard lib/extracted/$(corner)/*.lib)) &&) true

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
