# otpole job control

CORNER ?= tt_025C_1v80
CELLS ?= sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputiso0n_1 \
	sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
# Left out of the library for a kit median over 10% (signoff/pending), but swept and validated all the same
LEFT_OUT ?= sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
# The level shifters at the shifted corner, whose input rail sits below VPWR
SHIFT_CORNER ?= tt_025C_1v80_in1v20
SHIFT_CELLS ?= sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
WORKERS ?= $(shell nproc)
OTPOLE := build/cmake/otpole

.PHONY: setup binary unit supported extract tables characterise validate shift shift-validate power run reuse stage-tables stage-energy chains paths bias signoff report cost test

# Install packages and check tools
setup:
	bash scripts/setup.sh

# Build the tool and its tests
binary: setup
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/cmake -j $(WORKERS)

# Run the unit tests
unit: binary
	bash tests/scripts/misses_test.sh
	bash tests/scripts/extract_stamp_test.sh build/cmake
	bash scripts/misses.sh build/cmake
	cd build/cmake && ctest --output-on-failure -j $(WORKERS) -E "$$(bash ../../scripts/misses.sh --pattern)"

# Refuse cells and corners that stand on signoff/pending, unless TRY=1
supported: binary
	$(OTPOLE) supported --corner $(CORNER) $(addprefix --cell ,$(CELLS)) $(if $(filter 1,$(TRY)),--try)

# Extract the six cells of the first release, again only where an input changed
extract: supported
	OTPOLE=$(CURDIR)/$(OTPOLE) OTPOLE_NETLIST=$(CURDIR)/build/cmake/src/extract/otpole-netlist \
	  bash extract/extract_cells.sh build/extracted

# Sweep the device tables of the corner
tables: extract
	$(OTPOLE) sweep --corner $(CORNER) --workers $(WORKERS) $(addprefix --cell ,$(CELLS) $(LEFT_OUT))

# Characterise the cells whose inputs changed and write Liberty
characterise: tables
	$(OTPOLE) characterise --corner $(CORNER) --workers $(WORKERS) $(addprefix --cell ,$(CELLS)) $(if $(filter 1,$(TRY)),--try)

# Characterise the level shifters at the shifted corner from the tables of its process and temperature,
# which the sweep finds already made
shift: tables
	$(OTPOLE) supported --corner $(SHIFT_CORNER) $(addprefix --cell ,$(SHIFT_CELLS)) $(if $(filter 1,$(TRY)),--try)
	$(OTPOLE) sweep --corner $(SHIFT_CORNER) --workers $(WORKERS) $(addprefix --cell ,$(SHIFT_CELLS))
	$(OTPOLE) characterise --corner $(SHIFT_CORNER) --workers $(WORKERS) $(addprefix --cell ,$(SHIFT_CELLS)) $(if $(filter 1,$(TRY)),--try)

# Compare the solver and the closed form with ngspice at the shifted corner
shift-validate: shift
	$(OTPOLE) validate --corner $(SHIFT_CORNER) --workers $(WORKERS) $(addprefix --cell ,$(SHIFT_CELLS))

# Compare the solver and the closed form with ngspice
validate: characterise
	$(OTPOLE) validate --corner $(CORNER) --workers $(WORKERS) $(addprefix --cell ,$(CELLS) $(LEFT_OUT))

# Compare leakage read by OpenSTA, input power and a shifter's power by rail with ngspice
power: characterise
	build/cmake/tests/unit/flow/otpole_test_power

# Check in copies that entries are reused, run again or dropped as their inputs say
reuse: characterise
	build/cmake/tests/unit/flow/otpole_test_reuse

# Run the main job on the default cells and corner, and the level shifters at the shifted corner
run: characterise shift

# Sweep the tables that the stage energy test reads, at tt and at ss_100C_1v60
stage-tables: extract
	$(OTPOLE) sweep --corner tt_025C_1v80 --workers $(WORKERS) --cell sky130_fd_sc_hd__lpflow_inputiso1p_1
	$(OTPOLE) sweep --corner ss_100C_1v60 --workers $(WORKERS) --cell sky130_fd_sc_hd__lpflow_inputiso1p_1

# Compare the short-circuit and supply energy of each stage with ngspice
stage-energy: stage-tables
	build/cmake/tests/unit/flow/otpole_test_stage_energy

# Run the paper's inverter chains through the solver and ngspice
chains: stage-tables
	$(OTPOLE) chain --corner tt_025C_1v80 --workers $(WORKERS)

# Time whole paths through the written library in OpenSTA against ngspice on the committed netlists
paths: characterise
	$(OTPOLE) paths --corner $(CORNER) --workers $(WORKERS)

# Hold each signoff configuration's rails to the corner files
bias: binary
	$(OTPOLE) bias signoff/otpole.toml signoff/otpole_shift.toml

# Sign both libraries off and print the open items, running the second sign-off when the first fails
signoff: bias shift
	$(OTPOLE) pending signoff/pending
	status=0; signoff run signoff/otpole.toml || status=1; signoff run signoff/otpole_shift.toml || status=1; exit $$status

# Hold every cell to the kit median and plot the errors, and say that the shifted corner has no kit tables;
# RUN names the run in doc/kit_report.rst
report: signoff
	$(OTPOLE) report --config signoff/otpole.toml $(if $(RUN),--summary doc/kit_report.rst --run "$(RUN)")
	$(OTPOLE) report --config signoff/otpole_shift.toml

# Time a fresh characterisation against ngspice on the same decks and points, apart from test
cost: tables
	$(OTPOLE) cost --corner $(CORNER) --workers $(WORKERS) $(addprefix --cell ,$(CELLS)) $(if $(filter 1,$(TRY)),--try)

# Run everything CI needs
test: unit validate shift-validate power reuse stage-energy chains paths report
