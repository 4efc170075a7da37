#pragma once
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

struct Checks {
    int checks = 0;
    int failures = 0;
    void expect(bool ok, const char *name, const char *fmt = "", ...) {
        char detail[512];
        va_list ap;
        va_start(ap, fmt);
        vsnprintf(detail, sizeof detail, fmt, ap);
        va_end(ap);
        checks++;
        if (!ok) failures++;
        printf("%s %s %s\n", ok ? "PASS" : "FAIL", name, detail);
        fflush(stdout);
    }
    int finish() {
        printf("checks = %d\nfailures = %d\n", checks, failures);
        return 0;
    }
};

// xorshift64* with Box-Muller, so every run of a bench draws the same numbers
struct Random {
    uint64_t s;
    bool spare_ok = false;
    double spare = 0;
    explicit Random(uint64_t seed) : s(seed ? seed : 0x9e3779b97f4a7c15ull) {}
    uint64_t next() {
        s ^= s >> 12;
        s ^= s << 25;
        s ^= s >> 27;
        return s * 0x2545f4914f6cdd1dull;
    }
    double uniform() { return (next() >> 11) * (1.0 / 9007199254740992.0); }
    double gauss() {
        if (spare_ok) { spare_ok = false; return spare; }
        double u1 = uniform(), u2 = uniform();
        if (u1 < 1e-300) u1 = 1e-300;
        double r = std::sqrt(-2.0 * std::log(u1));
        spare = r * std::sin(2 * M_PI * u2);
        spare_ok = true;
        return r * std::cos(2 * M_PI * u2);
    }
};

// PRBS7 (b[n] = b[n-6] ^ b[n-7]) and PRBS31 (b[n] = b[n-28] ^ b[n-31]) from a nonzero seed
struct Prbs {
    int order;
    uint32_t state;
    Prbs(int order_, uint32_t seed) : order(order_) {
        uint32_t mask = order == 7 ? 0x7f : 0x7fffffff;
        state = seed & mask;
        if (!state) state = 1;
    }
    int next() {
        int b = order == 7 ? (((state >> 6) ^ (state >> 5)) & 1) : (((state >> 30) ^ (state >> 27)) & 1);
        uint32_t mask = order == 7 ? 0x7f : 0x7fffffff;
        state = ((state << 1) | b) & mask;
        return b;
    }
};

// NRZ data with Gaussian jitter on every edge; bit k holds from edge k to edge k + 1
struct DataSource {
    enum Kind { PRBS, ZEROS, ONES } kind = PRBS;
    Prbs prbs;
    Random random;
    double rj;
    int repeat = 1;       // each source bit held for this many UI (rate divided)
    int64_t base = 0;     // index of bits[0]
    std::vector<int> bits;
    std::vector<double> edges;
    int held = 0;
    int last_bit = 0;
    DataSource(int order, uint32_t seed, double rj_ui, uint64_t jitter_seed)
        : prbs(order, seed), random(jitter_seed), rj(rj_ui) {}
    void extend(int64_t upto) {
        while (base + (int64_t)bits.size() <= upto) {
            int64_t k = base + bits.size();
            int b;
            if (held > 0) {
                b = last_bit;
                held--;
            } else {
                b = kind == ZEROS ? 0 : kind == ONES ? 1 : prbs.next();
                held = repeat - 1;
            }
            last_bit = b;
            double j = rj * random.gauss();
            if (j > 0.45) j = 0.45;
            if (j < -0.45) j = -0.45;
            bits.push_back(b);
            edges.push_back((double)k + j);
        }
        if (bits.size() > 4096) {
            bits.erase(bits.begin(), bits.begin() + 2048);
            edges.erase(edges.begin(), edges.begin() + 2048);
            base += 2048;
        }
    }
    int at(double t) {
        int64_t k = (int64_t)std::floor(t);
        extend(k + 2);
        int64_t i = k - base;
        if (i < 1) i = 1;
        if (t < edges[i]) return bits[i - 1];
        if (t >= edges[i + 1]) return bits[i + 1];
        return bits[i];
    }
};
