# Loop model hung when Verilator exported the register addresses

The first way to give the loop model the register addresses of the package `slarix_regs` marked each parameter `/*verilator public*/`, so that Verilator wrote them into a class `Vslarix_ctrl_slarix_regs` that the model's header included. The model and the logic testbench built, but the ctest `model_step` hung: after more than two minutes it had used 0.9 s of CPU, and every thread waited on a lock. A backtrace showed the main thread in the destructor of the Verilated model (`~Vslarix_ctrl` through `~VerilatedScope` to `VerilatedContextImp::scopeErase`), waiting on a mutex that nothing released. The public marker gives the package a scope of its own, and with Verilator 5.046 the model then deadlocked when the first `Loop` was destroyed. The cause inside Verilator was not looked into further.

The package now carries no marker. CMake reads `rtl/slarix_regs.sv` at configure time into a generated header `slarix_regs.hpp` in the build tree, and stops when a `localparam` line of the package does not read as a 4-bit address or when there are not exactly six. With that header the 24 ctest tests pass in about 14 s.
