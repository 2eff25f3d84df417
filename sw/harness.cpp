// Verilator harness for the Lonsac loop model: runs the C bring-up against the model's
// register block and reports lock time, codes and the settled lag sequence.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

#include "Vlonsac_model.h"
#include "verilated.h"

#include "lonsac_bringup.h"
#include "lonsac_regs.h"

static std::unique_ptr<VerilatedContext> context;
static std::unique_ptr<Vlonsac_model> top;
static double time_scale;
static double enable_time = -1;
static double lock_time = -1;
static bool enabled = false;

static double now()
{
    return context->time() * time_scale;
}

// one time slot, watching for the first lock after enable
static void advance()
{
    top->eval();
    if (!top->eventsPending() || context->gotFinish()) {
        std::fprintf(stderr, "harness: the model stopped at %.3f us\n", now() * 1e6);
        std::exit(2);
    }
    context->time(top->nextTimeSlot());
    top->eval();
    if (enabled && lock_time < 0 && top->locked)
        lock_time = now();
}

static void wait_ref(int level)
{
    while (top->ref_clk == level)
        advance();
    while (top->ref_clk != level)
        advance();
}

// APB3 transfers: setup after a falling edge, access sampled on the next rising edge
extern "C" void apb_write(uint32_t addr, uint32_t data)
{
    wait_ref(0);
    top->paddr = addr;
    top->pwdata = data;
    top->pwrite = 1;
    top->psel = 1;
    top->penable = 0;
    wait_ref(1);
    wait_ref(0);
    top->penable = 1;
    do {
        wait_ref(1);
    } while (!top->pready);
    wait_ref(0);
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    if (addr == 0x00 && (data & 1) && !enabled) {
        enabled = true;
        enable_time = now();
    }
}

extern "C" uint32_t apb_read(uint32_t addr)
{
    wait_ref(0);
    top->paddr = addr;
    top->pwrite = 0;
    top->psel = 1;
    top->penable = 0;
    wait_ref(1);
    wait_ref(0);
    top->penable = 1;
    uint32_t data;
    do {
        wait_ref(1);
        data = top->prdata;
    } while (!top->pready);
    wait_ref(0);
    top->psel = 0;
    top->penable = 0;
    return data;
}

static const char *plusarg(const char *name)
{
    const char *value = context->commandArgsPlusMatch(name);
    if (!value || !*value)
        return nullptr;
    return value + std::strlen(name) + 2;
}

int main(int argc, char **argv)
{
    context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    top = std::make_unique<Vlonsac_model>(context.get());
    time_scale = std::pow(10.0, context->timeprecision());

    const char *mode = plusarg("mode");
    if (mode && std::string(mode) == "step") {
        // the model prints its own cycle lines and finishes; nothing is pending before the first eval
        top->eval();
        while (!context->gotFinish() && top->eventsPending()) {
            top->eval();
            context->time(top->nextTimeSlot());
        }
        top->final();
        return context->gotFinish() ? 0 : 2;
    }

    const char *word_text = plusarg("word");
    if (!word_text) {
        std::fprintf(stderr, "harness: +word=N.F missing\n");
        return 2;
    }
    double word = std::atof(word_text);
    unsigned n_int = static_cast<unsigned>(std::floor(word));
    uint32_t frac = static_cast<uint32_t>(std::lround((word - n_int) * 1048576.0));
    if (frac > 0xFFFFF) {
        n_int += 1;
        frac = 0;
    }
    const char *target_text = plusarg("trim_target");
    unsigned target = target_text ? static_cast<unsigned>(std::atoi(target_text)) : 0;
    const char *cycles_text = plusarg("lag_cycles");
    long cycles = cycles_text ? std::atol(cycles_text) : 0;
    const char *lag_path = plusarg("lag_file");

    // reset, then a few reference cycles idle
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->rst_n = 0;
    for (int k = 0; k < 4; k++)
        wait_ref(1);
    top->rst_n = 1;
    for (int k = 0; k < 4; k++)
        wait_ref(1);

    // a poll is about four reference cycles, so 25000 polls bound the wait near 1 ms
    struct lonsac_status status {};
    int result = lonsac_bringup(n_int, frac, target, 25000, &status);

    std::printf("word %.6f\n", word);
    std::printf("result %d\n", result);
    std::printf("status 0x%08x\n", status.status);
    std::printf("band %u\n", status.band);
    std::printf("icp %u\n", status.icp);
    std::printf("lock_time_us %.4f\n", lock_time >= 0 ? (lock_time - enable_time) * 1e6 : -1.0);
    std::printf("vtune_v %.5f\n", top->vtune_v);
    std::printf("trim_target %u\n", apb_read(LONSAC_TRIM_TARGET) & 0xFFu);

    // settled lag and modulus, one line a reference cycle
    if (result == 0 && lag_path && cycles > 0) {
        FILE *out = std::fopen(lag_path, "w");
        if (!out) {
            std::fprintf(stderr, "harness: cannot write %s\n", lag_path);
            return 2;
        }
        for (long k = 0; k < cycles; k++) {
            wait_ref(1);
            std::fprintf(out, "%ld %.6e %d %.6f\n", k, top->lag_s, static_cast<int>(top->p), top->vtune_v);
        }
        std::fclose(out);
    }
    top->final();
    return 0;
}
