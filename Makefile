# otpole job control

CORNER ?= tt_025C_1v80
CELLS ?= sky130_fd_sc_hd__lpflow_inputiso1p_1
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
	bash scripts/misses.sh build/cmake
	cd build/cmake && ctest --output-on-failure -j $(WORKERS) -E "$$(bash ../../scripts/misses.sh --pattern)"

# Extract the six cells of the first release
extract: binary
	OTPOLE_NETLIST=$(CURDIR)/build/cmake/src/extract/otpole-netlist bash extract/extract_cells.sh build/extracted

# Sweep the device tables of the corner
tables: extract
	$(OTPOLE) sweep --corner $(CORNER) --workers $(WORKERS) $(addprefix --cell ,$(CELLS))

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
