# otpole job control

CORNER ?= tt_025C_1v80
CELLS ?= sky130_fd_sc_hd__lpflow_inputiso1p_1
EXTRACT_CELLS ?= \
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 \
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 \
  sky130_fd_sc_hd__lpflow_isobufsrc_8 \
  sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 \
  sky130_fd_sc_hd__lpflow_inputiso0n_1 \
  sky130_fd_sc_hd__lpflow_inputiso1p_1
WORKERS ?= $(shell nproc)
OTPOLE := build/cmake/otpole

.PHONY: setup binary unit extract tables characterise validate run signoff test

# Install packages and check tools
setup:
	bash scripts/setup.sh

# Build the tool and its tests
binary: setup
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/cmake -j $(WORKERS)

# Run the unit tests
unit: binary
	cd build/cmake && ctest --output-on-failure -j $(WORKERS)

# Extract the six cells of the first release
extract: binary
	bash extract/extract_all.sh build/extracted $(EXTRACT_CELLS)

# Sweep the device tables of the corner
tables: extract
	$(OTPOLE) tables --corner $(CORNER) --workers $(WORKERS) --netlists build/extracted $(addprefix --cell ,$(CELLS))

# Characterise the cells and write Liberty
characterise: tables
	$(OTPOLE) characterise --corner $(CORNER) --workers $(WORKERS) $(addprefix --cell ,$(CELLS))

# Compare the solver and the closed form with ngspice
validate: characterise
	$(OTPOLE) validate --corner $(CORNER) --workers $(WORKERS) $(addprefix --cell ,$(CELLS))

# Run the main job on the default cell and corner
run: characterise

# Sign the library off and print the open items
signoff: binary
	$(OTPOLE) pending signoff/pending
	signoff run signoff/otpole.toml

# Run everything CI needs
test: unit validate signoff
