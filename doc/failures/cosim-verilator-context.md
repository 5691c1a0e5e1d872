# Loop deck crashed in the Verilator harness

The first loop deck with the Verilator build of the harness stopped in its first time step with
"free(): double free detected". A backtrace showed the crash inside `$fopen`, called from the harness's
initial block that read warm.hex.

Cause: ngspice's Verilator shim creates the VerilatedContext in a `std::unique_ptr` local to
`Cosim_setup`, so the context is freed as soon as the model is built. Every later call that uses the
context, such as `$fopen`, `$fatal` or `$finish`, works on freed memory.

Fix: the harness reads warm.hex with `$readmemh`, which opens the file without the context, and never
calls `$fatal`. A missing, short or long file, a register that reads back wrongly, a gain division that
does not finish and a reference edge before the warm start is loaded all raise the harness's `refused`
output and keep its codes at zero. The loop bench fails any run in which `refused` rises or the harness
did not report its warm start. The Verilator harness tests check each refusal case. The shim itself is
ngspice's and is not changed here.
