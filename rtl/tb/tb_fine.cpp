// fine detector open loop: ideal samplers on a clock at (1 + eps) rate/2
#include "Vfine.h"
#include "verilated.h"
#include "tb_common.h"

struct Result {
    long up = 0, down = 0, locks = 0;
};

// the detector's rule taken one transition at a time, as the architecture states it
struct SerialRule {
    int state = 0, candidate = -1, count = 0;
    long last = -1000, ui = 0;
    int prev_d = 0, prev_x = 0, prev_e = 0;
    int up = 0, down = 0;
    // one UI: its D, X, E and the next D
    void step(int d, int x, int e, int d_next) {
        int to_x = d ^ x, to_e = x ^ e, to_d = e ^ d_next;
        if (to_x + to_e + to_d == 1) {
            int bin = to_d ? 2 : to_e ? 1 : 0;
            if (bin == state) {
                count = 0;
            } else {
                if (count > 0 && bin == candidate && ui - last <= 8) count++;
                else { count = 1; candidate = bin; }
                if (count == 3) {
                    if (bin == (state + 1) % 3) down++; else up++;
                    state = bin;
                    count = 0;
                }
            }
            last = ui;
        }
        ui++;
    }
    // a word: the UI before it ends on its first D sample
    void word(uint32_t d, uint32_t x, uint32_t e) {
        up = down = 0;
        for (int i = 0; i < 16; i++) {
            int di = (d >> i) & 1;
            step(prev_d, prev_x, prev_e, di);
            prev_d = di;
            prev_x = (x >> i) & 1;
            prev_e = (e >> i) & 1;
        }
    }
};

// RTL against the serial rule word by word; returns mismatching words
static long compare(double eps, int order, double rj, long words, uint64_t seed, long *moves) {
    const int lag = 3;
    Vfine dut;
    SerialRule rule;
    DataSource data(order, order == 7 ? 0x11 : 0x600d, rj, seed);
    dut.rst_n = 0;
    dut.clk = 0;
    dut.run = 1;
    dut.d = dut.x = dut.e = 0;
    dut.eval();
    dut.rst_n = 1;
    dut.eval();
    const double slot = 1.0 / (1.0 + eps);
    double t = 0.1;
    std::vector<std::pair<int, int>> expected;
    long mismatches = 0;
    *moves = 0;
    for (long w = 0; w < words + lag; w++) {
        uint32_t d = 0, x = 0, e = 0;
        for (int i = 0; i < 16; i++) {
            d |= data.at(t) << i;
            x |= data.at(t + 0.25 * slot) << i;
            e |= data.at(t + 0.5 * slot) << i;
            t += slot;
        }
        rule.word(d, x, e);
        expected.push_back({rule.up, rule.down});
        dut.d = d;
        dut.x = x;
        dut.e = e;
        dut.clk = 1;
        dut.eval();
        dut.clk = 0;
        dut.eval();
        if (w >= lag) {
            auto want = expected[w - lag];
            if (want.first != dut.up || want.second != dut.down) mismatches++;
            *moves += want.first + want.second;
        }
    }
    return mismatches;
}

static Result run(double eps, int order, double rj, double phase, long words, uint64_t seed) {
    Vfine dut;
    DataSource data(order, order == 7 ? 0x5a : 0x2b3c4d5e, rj, seed);
    dut.rst_n = 0;
    dut.clk = 0;
    dut.run = 0;
    dut.d = dut.x = dut.e = 0;
    dut.eval();
    dut.rst_n = 1;
    dut.eval();

    const double slot = 1.0 / (1.0 + eps);
    double t = phase;
    Result r;
    for (long w = 0; w < words + 8; w++) {
        uint32_t d = 0, x = 0, e = 0;
        for (int i = 0; i < 16; i++) {
            d |= data.at(t) << i;
            x |= data.at(t + 0.25 * slot) << i;
            e |= data.at(t + 0.5 * slot) << i;
            t += slot;
        }
        dut.d = d;
        dut.x = x;
        dut.e = e;
        dut.run = 1;
        dut.clk = 1;
        dut.eval();
        dut.clk = 0;
        dut.eval();
        if (w >= 8) {
            r.up += dut.up;
            r.down += dut.down;
            r.locks += dut.lock;
        }
    }
    return r;
}

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    Checks c;

    // sign of the net moves: a fast ring (eps > 0) must step down
    const double eps_pct[] = {0.05, 0.1, 0.2, 0.5, 1, 2, 4};
    const long words = 8000;
    uint64_t seed = 1;
    for (int order : {7, 31})
        for (double rj : {0.0, 0.05})
            for (double e : eps_pct)
                for (int sign : {1, -1}) {
                    double eps = sign * e / 100;
                    Result r = run(eps, order, rj, 0.37, words, seed++);
                    long net = r.down - r.up;
                    double drift = std::fabs(eps) * words * 16;  // UI of slip over the run
                    bool ok = (sign > 0 ? net > 0 : net < 0) && std::labs(net) >= 0.5 * drift;
                    char name[96];
                    snprintf(name, sizeof name, "fine_sign_prbs%d_rj%.2f_eps%+.2f%%", order, rj, sign * e);
                    c.expect(ok, name, "down %ld up %ld net %ld slip %.1f UI locks %ld", r.down, r.up, net,
                             drift, r.locks);
                }

    // far from the rate the quiet windows must not pass the state-bin rule
    for (int order : {7, 31})
        for (double rj : {0.0, 0.05})
            for (double e : {15.0, 20.0})
                for (int sign : {1, -1}) {
                    double eps = sign * e / 100;
                    Result r = run(eps, order, rj, 0.37, 20000, seed++);
                    char name[96];
                    snprintf(name, sizeof name, "fine_nolock_prbs%d_rj%.2f_eps%+.0f%%", order, rj, sign * e);
                    c.expect(r.locks == 0, name, "locks %ld down %ld up %ld", r.locks, r.down, r.up);
                }

    // on frequency the rule must declare lock, with the edges in either wide or narrow bin
    for (int order : {7, 31})
        for (double phase : {0.25, 0.875}) {
            Result r = run(0.0, order, 0.05, phase, 2000, seed++);
            char name[96];
            snprintf(name, sizeof name, "fine_lock_prbs%d_edge%.3fUI", order, 1.0 - phase);
            c.expect(r.locks >= 10, name, "locks %ld in 2000 words, down %ld up %ld", r.locks, r.down, r.up);
        }

    // the word-parallel detector against the serial rule, jitter up to a glitch a few UI
    for (int order : {7, 31})
        for (double rj : {0.0, 0.05, 0.15})
            for (double e : {-3.0, -0.7, 0.3, 2.0, 12.0}) {
                long moves = 0;
                long bad = compare(e / 100, order, rj, 6000, seed++, &moves);
                char name[96];
                snprintf(name, sizeof name, "fine_serial_prbs%d_rj%.2f_eps%+.1f%%", order, rj, e);
                c.expect(bad == 0 && moves > 0, name, "%ld of 6000 words differ, %ld moves", bad, moves);
            }

    return c.finish();
}
