// first-order DSM: mean code, clamp at 127, pass-through when off
#include "Vdsm.h"
#include "verilated.h"
#include "tb_common.h"

static Vdsm *dut;

static void tick() {
    dut->clk = 1;
    dut->eval();
    dut->clk = 0;
    dut->eval();
}

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    Checks c;
    dut = new Vdsm;
    dut->rst_n = 0;
    dut->clk = 0;
    dut->enable = 0;
    dut->eval();
    dut->rst_n = 1;

    const int cases[][2] = {{0, 0}, {0, 1}, {10, 64}, {63, 127}, {100, 3}, {126, 127}, {127, 0}};
    for (auto &k : cases) {
        dut->whole = k[0];
        dut->fraction = k[1];
        dut->enable = 1;
        tick();
        long sum = 0;
        int lo = 255, hi = -1;
        for (int i = 0; i < 128 * 8; i++) {
            tick();
            sum += dut->code;
            if (dut->code < lo) lo = dut->code;
            if (dut->code > hi) hi = dut->code;
        }
        double mean = sum / 1024.0, want = k[0] + k[1] / 128.0;
        char name[64];
        snprintf(name, sizeof name, "dsm_mean_%d_%d", k[0], k[1]);
        c.expect(std::fabs(mean - want) < 1e-9 && lo >= k[0] && hi <= k[0] + 1 && hi <= 127, name,
                 "mean %.6f want %.6f, codes %d..%d", mean, want, lo, hi);
    }

    // a whole code of 127 with a fraction must stay at 127, never wrap to 0
    dut->whole = 127;
    dut->fraction = 127;
    int lo = 255, hi = -1;
    for (int i = 0; i < 1024; i++) {
        tick();
        if (dut->code < lo) lo = dut->code;
        if (dut->code > hi) hi = dut->code;
    }
    c.expect(lo == 127 && hi == 127, "dsm_clamp_top", "codes %d..%d with 127 + 127/128", lo, hi);

    dut->enable = 0;
    dut->whole = 45;
    dut->fraction = 100;
    tick();
    bool held = true;
    for (int i = 0; i < 64; i++) {
        tick();
        if (dut->code != 45) held = false;
    }
    c.expect(held, "dsm_off_passes_whole", "code %d with the modulator off", dut->code);

    delete dut;
    return c.finish();
}
