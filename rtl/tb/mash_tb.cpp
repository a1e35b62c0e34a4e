// ============================================================================
// mash_tb.cpp    self-checking Verilator testbench of the modulator
// ============================================================================

#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <vector>

#include "Vmash.h"
#include "Vmash___024root.h"
#include "verilated.h"

namespace {

constexpr long dither_period = 65535;
constexpr int  shown         = 20;

std::unique_ptr<VerilatedContext> context;
std::unique_ptr<Vmash>            top;
long checks   = 0;
long failures = 0;

// ----------------------------------------------------------------------------
// Stimulus and checks
// ----------------------------------------------------------------------------

void expect(bool ok, const char *format, ...)
{
    ++checks;
    if (ok)
        return;
    if (++failures <= shown) {
        std::va_list args;
        va_start(args, format);
        std::printf("FAIL ");
        std::vprintf(format, args);
        std::printf("\n");
        va_end(args);
    }
}

int c_value()
{
    int c = top->c & 7;
    return c >= 4 ? c - 8 : c;
}

void set_channel(int I, int F, bool frac)
{
    top->I    = I;
    top->F    = F;
    top->frac = frac;
    top->eval();
}

// rst is applied with fb low, as pcount holds it during the band search
void reset()
{
    top->fb  = 0;
    top->rst = 0;
    top->eval();
    top->rst = 1;
    top->eval();
    top->rst = 0;
    top->eval();
}

int edge()
{
    top->fb = 1;
    top->eval();
    top->fb = 0;
    top->eval();
    return c_value();
}

void check_outputs(int I, int F, long cycle)
{
    int c = c_value();
    expect(c >= -1 && c <= 2, "I=%d F=%d cycle %ld: c = %d outside -1..2", I, F, cycle, c);
    expect(top->k == 1 + I + c, "I=%d F=%d cycle %ld: k = %d, 1 + I + c = %d", I, F, cycle,
           top->k, 1 + I + c);
}

std::vector<int> run(int I, int F, long cycles)
{
    std::vector<int> sequence;
    for (long n = 1; n <= cycles; ++n) {
        sequence.push_back(edge());
        check_outputs(I, F, n);
    }
    return sequence;
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

// rst is already high at the first evaluation, as in a cosim deck at t = 0,
// and the registers start from random values
void power_up()
{
    top->I    = 3;
    top->F    = 22;
    top->frac = 1;
    top->fb   = 0;
    top->rst  = 1;
    top->eval();
    const auto *state = top->rootp;
    expect(c_value() == 0 && top->k == 4, "power-up: rst with fb low gives c = %d, k = %d",
           c_value(), top->k);
    expect(state->mash__DOT__lfsr == 0xACE1 && state->mash__DOT__acc1 == 0 &&
           state->mash__DOT__acc2 == 0 && state->mash__DOT__carry2 == 0,
           "power-up: state not reset (lfsr %04x, acc1 %04x, acc2 %04x, carry2 %d)",
           state->mash__DOT__lfsr, state->mash__DOT__acc1, state->mash__DOT__acc2,
           state->mash__DOT__carry2);
    top->rst = 0;
    top->eval();
    std::printf("power-up        rst high from the first evaluation with fb low, c = %d, k = %d\n",
                c_value(), top->k);
}

// From reset the sum of c over n cycles differs from n F / 64 by
// (sum of dither + acc1 start - acc1 end) / 2^16 + carry2 end - carry2 start.
// Over whole dither periods the dither sums to zero, acc1 and carry2 start
// at zero, so the error lies in (-1, 1]. The end state, read through the
// public signals, then also gives the error exactly.
void fractional_sweep(int I)
{
    double worst = 0.0;
    for (int F = 0; F < 64; ++F) {
        set_channel(I, F, true);
        reset();
        long sum = 0;
        long changes = 0;
        std::vector<int> recent(128, 0);
        for (long n = 1; n <= 2 * dither_period; ++n) {
            int c = edge();
            check_outputs(I, F, n);
            sum += c;
            if (n > 128 && recent[n % 128] != c)
                ++changes;
            recent[n % 128] = c;
            if (n % dither_period == 0) {
                long error64 = 64 * sum - n * F;
                expect(error64 > -64 && error64 <= 64,
                       "I=%d F=%d: sum of c over %ld cycles is %ld, n F / 64 = %.4f", I, F, n,
                       sum, n * F / 64.0);
                long acc1   = top->rootp->mash__DOT__acc1;
                long carry2 = top->rootp->mash__DOT__carry2;
                expect(1024 * error64 == 65536 * carry2 - acc1,
                       "I=%d F=%d: sum error over %ld cycles is %.6f, end state gives %.6f", I,
                       F, n, error64 / 64.0, carry2 - acc1 / 65536.0);
                if (std::abs(error64) / 64.0 > worst)
                    worst = std::abs(error64) / 64.0;
            }
        }
        expect(changes > 0, "I=%d F=%d: c repeats every 128 cycles, dither inactive", I, F);
    }
    std::printf("fractional      F = 0..63 at I = %d, 2 x %ld cycles each, worst sum error %.4f\n",
                I, dither_period, worst);
}

void channel_sweep()
{
    const int fractions[] = {1, 22, 40, 62, 63};
    for (int I = 0; I <= 4; ++I)
        for (int F : fractions) {
            set_channel(I, F, true);
            reset();
            run(I, F, 4096);
        }
    std::printf("channels        I = 0..4, F = 1 22 40 62 63, 4096 cycles each\n");
}

void integer_mode()
{
    const int fractions[] = {0, 22, 40, 63};
    for (int I = 0; I <= 4; ++I)
        for (int F : fractions) {
            set_channel(I, F, false);
            reset();
            for (long n = 1; n <= 256; ++n) {
                int c = edge();
                expect(c == 0 && top->k == 1 + I,
                       "integer I=%d F=%d cycle %ld: c = %d, k = %d", I, F, n, c, top->k);
            }
        }

    // leaving fractional mode clears c on the next edge
    set_channel(4, 63, true);
    reset();
    run(4, 63, 1000);
    set_channel(4, 63, false);
    int c = edge();
    expect(c == 0 && top->k == 5, "integer after fractional: c = %d, k = %d", c, top->k);
    std::printf("integer         I = 0..4, F = 0 22 40 63, 256 cycles each, and entry from fractional\n");
}

void restart()
{
    const int I = 1, F = 40;
    set_channel(I, F, true);
    reset();
    std::vector<int> reference = run(I, F, 1000);

    // integer mode holds the reset state, so fractional mode restarts the sequence
    set_channel(I, F, true);
    reset();
    run(I, F, 333);
    set_channel(I, F, false);
    for (int n = 0; n < 3; ++n)
        edge();
    set_channel(I, F, true);
    expect(run(I, F, 1000) == reference, "restart: sequence after integer mode differs");

    // rst acts between fb edges
    run(I, F, 517);
    top->rst = 1;
    top->eval();
    expect(c_value() == 0 && top->k == 1 + I, "restart: rst between edges gives c = %d, k = %d",
           c_value(), top->k);
    top->rst = 0;
    top->eval();
    expect(run(I, F, 1000) == reference, "restart: sequence after rst differs");
    std::printf("restart         from integer mode and from rst between edges, I = %d F = %d\n", I, F);
}

}  // namespace

// ============================================================================
// Main
// ============================================================================

int main(int argc, char **argv)
{
    context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    context->randReset(2);
    context->randSeed(12345);
    top = std::make_unique<Vmash>(context.get());

    power_up();
    fractional_sweep(1);
    channel_sweep();
    integer_mode();
    restart();

    top->final();
    std::printf("checks = %ld\n", checks);
    std::printf("failures = %ld\n", failures);
    return failures == 0 ? 0 : 1;
}
