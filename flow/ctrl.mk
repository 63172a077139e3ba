# corbit_ctrl from RTL to a transistor-level SPICE netlist, run from the project root

PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
PYTHON ?= python3

CTRL_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIBERTY := $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT_SPICE := $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice

# Cells with extra supply pins or no logic function are kept out of the mapping.
# TCK reaches the flip-flops through one clock buffer: a tester's edge through the pin takes
# several ns, beyond the 1.5 ns transition that the cell library allows on a clock pin.
CTRL_DONT_USE := -dont_use 'sky130_fd_sc_hd__lpflow_*' -dont_use 'sky130_fd_sc_hd__probe_*'

CTRL_SYNTH := \
	read_liberty -lib $(CTRL_LIBERTY); \
	read_slang rtl/corbit_ctrl.sv; \
	hierarchy -check -top corbit_ctrl; \
	synth -top corbit_ctrl -flatten; \
	dfflibmap -liberty $(CTRL_LIBERTY) $(CTRL_DONT_USE); \
	abc -liberty $(CTRL_LIBERTY) $(CTRL_DONT_USE); \
	opt_clean; \
	setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK; \
	clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A; \
	setundef -zero; \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	insbuf -buf sky130_fd_sc_hd__buf_2 A X; \
	opt_clean -purge; \
	check -assert; \
	tee -o build/corbit_ctrl.stat stat -liberty $(CTRL_LIBERTY); \
	write_verilog -noattr -noexpr -nohex -nodec build/corbit_ctrl.v

build/corbit_ctrl.spice: build/corbit_ctrl.v flow/verilog_to_spice.py
	$(PYTHON) flow/verilog_to_spice.py --top corbit_ctrl --cells $(CTRL_KIT_SPICE) build/corbit_ctrl.v $@

# abc hangs when TMPDIR is long or TERM is unset or dumb, so both are set here.
build/corbit_ctrl.v: rtl/corbit_ctrl.sv flow/ctrl.mk
	@mkdir -p build
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/corbit_ctrl.yosys.log -p "$(CTRL_SYNTH)"
