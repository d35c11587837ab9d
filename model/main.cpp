// =============================================================================
// main.cpp   Clock for the Verilated loop model
// =============================================================================
#include <cstdint>
#include <memory>

#include "Vmodel_bench.h"
#include "verilated.h"

// Each model step is one clock cycle; the run ends at the bench's $finish,
// or fails after a step count that no run needs.
int main(int argc, char** argv) {
    const std::uint64_t most_steps = 100000000;
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto bench = std::make_unique<Vmodel_bench>(context.get());

    std::uint64_t steps = 0;
    bench->clk = 0;
    bench->eval();
    while (!context->gotFinish()) {
        if (++steps > most_steps) {
            VL_PRINTF("model: no $finish after %llu steps\n",
                      static_cast<unsigned long long>(most_steps));
            return 1;
        }
        bench->clk = 1;
        bench->eval();
        bench->clk = 0;
        bench->eval();
    }
    bench->final();
    return 0;
}
