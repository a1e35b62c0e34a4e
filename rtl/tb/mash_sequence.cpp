// ============================================================================
// mash_sequence.cpp    modulator output c from the RTL
// ============================================================================

#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>
#include <vector>

#include "Vmash.h"
#include "verilated.h"

namespace {

long parse(const char *text, const char *name)
{
    char *end = nullptr;
    long value = std::strtol(text, &end, 10);
    if (end == text || *end != '\0') {
        std::fprintf(stderr, "mash_sequence: %s = '%s' is not an integer\n", name, text);
        std::exit(2);
    }
    return value;
}

}  // namespace

// Writes one signed byte of c per rising fb edge after reset, the value that
// k carries from that edge to the next.
int main(int argc, char **argv)
{
    if (argc != 5) {
        std::fprintf(stderr, "usage: mash_sequence I F cycles fractional\n");
        return 2;
    }
    long I          = parse(argv[1], "I");
    long F          = parse(argv[2], "F");
    long cycles     = parse(argv[3], "cycles");
    long fractional = parse(argv[4], "fractional");
    if (I < 0 || I > 4 || F < 0 || F > 63 || cycles < 1 || (fractional != 0 && fractional != 1)) {
        std::fprintf(stderr, "mash_sequence: no channel I = %ld, F = %ld (I 0..4, F 0..63, "
                     "cycles >= 1, fractional 0 or 1)\n", I, F);
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    auto top     = std::make_unique<Vmash>(context.get());
    top->I    = I;
    top->F    = F;
    top->frac = fractional;
    top->fb   = 0;
    top->rst  = 0;
    top->eval();
    top->rst = 1;
    top->eval();
    top->rst = 0;
    top->eval();

    std::vector<signed char> sequence(cycles);
    for (long n = 0; n < cycles; ++n) {
        top->fb = 1;
        top->eval();
        top->fb = 0;
        top->eval();
        int c = top->c & 7;
        sequence[n] = static_cast<signed char>(c >= 4 ? c - 8 : c);
    }
    top->final();

    if (std::fwrite(sequence.data(), 1, sequence.size(), stdout) != sequence.size())
        return 1;
    return 0;
}
