# Model testbench picked up by the d_cosim build

## What failed

The first CI run with the macro model stopped in `make cosim`: iverilog could not find
rasp_keeper_model while compiling benches/model_macro_tb.sv with benches/host.sv and the RTL.

## Cause

The cosim rule compiles every benches/*_tb.sv against host.sv and rtl/ only, for d_cosim. The
model's testbench matches that name but needs the model's sources, and it runs in Icarus alone.

## Fix

The Makefile lists the Icarus-only testbenches (logic_tb, logic_reset_tb, model_macro_tb) in
ICARUS_ONLY and leaves them out of the cosim build. benches/model_retention.sv was named without
the suffix for the same reason.
