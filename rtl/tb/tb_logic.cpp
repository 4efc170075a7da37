// wk_logic in a behavioural lane: ideal samplers, a ring set by fcode, icode and the
// proportional path, a first-order DAC filter and a threshold coarse detector
#include <functional>
#include <memory>
#include "Vlogic.h"
#include "Vlogic___024root.h"
#include "verilated.h"
#include "tb_common.h"

enum { ST_RESET, ST_COARSE, ST_FINE, ST_PHASE, ST_TRACK, ST_UNDER };
enum { A_CONTROL = 0x00, A_LOOP = 0x04, A_PRBS = 0x08, A_ERRORS = 0x0C, A_FLAGS = 0x10, A_STATUS = 0x14, A_BAND = 0x18 };
enum { BAND_AUTO, BAND_UPPER, BAND_LOWER };

struct Lane {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vlogic> dut;
    DataSource data;

    // ring: rate/2 units, time in UI of the data; the lower band samples on the ring divided by two
    double r0;                      // ring / (rate/2) at code 0, icode 64
    double code_step = 0.011;
    double ki_lsb = 0.011 / 24;
    double kp0 = 0.006;
    double tau_ui = 100;
    double drift = 1.0;             // slow factor on the ring (supply or temperature)
    double cfd_threshold = 0.99;    // ring / (rate/2) below which the coarse detector fires
    double rate_scale = 1.0;        // true rate over the nominal one
    enum { CFD_MODEL, CFD_FORCED, CFD_BELOW_TOP, CFD_CLIMB } cfd_mode = CFD_MODEL;
    long burst_period = 0;          // at code 127, fc_up for burst_words words of every burst_period
    long burst_words = 8;
    bool stopped = false;           // wclk stopped: only pclk runs
    double stopped_at = 0;
    int flips = 0;                  // data samples still to invert, one a word

    double ratio_filtered;
    double t = 0.31;
    double prop[2] = {0, 0};
    int last_d = 0, last_e = 0;
    int fc = 0;
    double pclk_ui = 12.5;
    double now = 0, next_fall = 0, next_rise, next_pclk;
    bool pclk_high = false;
    int last_wck = 0;
    long words = 0;
    double ratio_sum = 0;
    long ratio_slots = 0;

    Lane(double r0_, int order = 7, double rj = 0.0, uint64_t seed = 7)
        : context(new VerilatedContext), data(order, order == 7 ? 0x3f : 0x1234567, rj, seed), r0(r0_) {
        dut.reset(new Vlogic(context.get()));
        ratio_filtered = r0;
        next_rise = 2.0;
        next_pclk = 1.0;
        dut->rst_n = 0;
        dut->presetn = 0;
        dut->wclk = 0;
        dut->pclk = 0;
        dut->psel = dut->penable = dut->pwrite = 0;
        dut->paddr = 0;
        dut->pwdata = 0;
        dut->eval();
        for (int i = 0; i < 4; i++) word_raw();
        dut->rst_n = 1;
        dut->presetn = 1;
    }

    // A model with public signals hangs in its destructor (Verilator 5.046, scope erase under its
    // own lock), so a lane's model is never freed.
    ~Lane() {
        (void)dut.release();
        (void)context.release();
    }

    double ring_target() const {
        return r0 * std::pow(1 + code_step, dut->fcode) * (1 + ki_lsb * ((int)dut->icode - 64)) * drift;
    }

    // the macro's outputs for one wclk period: 8 UI slots
    void slots() {
        uint32_t d = 0, e = 0, x = 0;
        bool clear = dut->cfd_clr || !dut->cfd_en;
        if (clear) fc = 0;
        double kp = dut->pd_en ? kp0 / (1 << dut->pstep) : 0.0;
        double divide = dut->band ? 2.0 : 1.0;
        for (int i = 0; i < 8; i++) {
            double target = ring_target();
            double ratio = ratio_filtered * (1 + prop[0] + prop[1]) / divide;
            double slot = 1.0 / ratio;
            ratio_filtered += (target - ratio_filtered) * (slot / tau_ui);
            ratio_sum += ratio;
            ratio_slots++;
            int dv = data.at(t);
            int xv = data.at(t + 0.25 * slot);
            int ev = data.at(t + 0.5 * slot);
            if (flips > 0 && i == 3 && (words % 64) == 0) {
                dv ^= 1;
                flips--;
            }
            // decision of the previous UI, held for two UI
            double decision = 0;
            if (dv != last_d) decision = (last_e == dv) ? kp : -kp;
            prop[1] = prop[0];
            prop[0] = decision;
            last_d = dv;
            last_e = ev;
            d |= dv << i;
            e |= ev << i;
            x |= xv << i;
            t += slot;
            bool burst = burst_period > 0 && dut->fcode == 127 && (words % burst_period) < burst_words;
            if (!clear && dut->cfd_en && (ratio < cfd_threshold * rate_scale || burst) && data.kind == DataSource::PRBS)
                fc |= 1 << (i & 3);
        }
        dut->dout = d;
        dut->eout = e;
        dut->xout = x;
        int forced = cfd_mode == CFD_FORCED || (cfd_mode == CFD_BELOW_TOP && dut->fcode < 127)
                     || (cfd_mode == CFD_CLIMB && dut->state == ST_COARSE && dut->fcode < 127);
        dut->fc_up = forced ? 0xF : ((cfd_mode == CFD_MODEL || cfd_mode == CFD_CLIMB) ? fc : 0);
        next_rise = now + 4.0 * divide / ratio_filtered;
        next_fall = now + 8.0 * divide / ratio_filtered;
    }

    // one event of the scheduler: 0 pclk or falling wclk, 1 rising wclk, 2 rising wck
    int event() {
        if (stopped || (next_pclk < next_rise && next_pclk < next_fall)) {
            now = next_pclk;
            pclk_high = !pclk_high;
            dut->pclk = pclk_high;
            dut->eval();
            next_pclk += pclk_ui / 2;
            return 0;
        }
        if (next_fall <= next_rise) {
            now = next_fall;
            dut->wclk = 0;
            dut->eval();
            slots();
            dut->eval();
            return 0;
        }
        now = next_rise;
        dut->wclk = 1;
        dut->eval();
        next_rise = 1e300;
        int w = dut->wck;
        bool rose = w && !last_wck;
        last_wck = w;
        if (!rose) return 1;
        words++;
        return 2;
    }

    void stop_wclk() {
        stopped = true;
        stopped_at = now;
    }
    void start_wclk() {
        double gap = now - stopped_at;
        stopped = false;
        next_fall += gap;
        if (next_rise < 1e299) next_rise += gap;
    }
    // pclk periods with or without wclk
    void run_pclk(long n) {
        for (long i = 0; i < n; i++) pclk_edge(true);
    }

    void word_raw() { while (event() == 0) {} }
    void word() { while (event() != 2) {} }

    void run(long n, const std::function<void()> &each = nullptr) {
        for (long i = 0; i < n; i++) {
            word();
            if (each) each();
        }
    }

    // run until cond or n words; returns words taken or -1
    long until(long n, const std::function<bool()> &cond, const std::function<void()> &each = nullptr) {
        for (long i = 0; i < n; i++) {
            word();
            if (each) each();
            if (cond()) return i + 1;
        }
        return -1;
    }

    // up to the next pclk edge of the given direction
    void pclk_edge(bool rising) {
        for (;;) {
            bool pclk_next = stopped || (next_pclk < next_rise && next_pclk < next_fall);
            bool will_rise = !pclk_high;
            event();
            if (pclk_next && will_rise == rising) return;
        }
    }

    uint32_t apb(bool write, uint8_t addr, uint32_t value, bool *error = nullptr) {
        pclk_edge(false);
        dut->psel = 1;
        dut->penable = 0;
        dut->pwrite = write;
        dut->paddr = addr;
        dut->pwdata = value;
        dut->eval();
        pclk_edge(true);
        pclk_edge(false);
        dut->penable = 1;
        dut->eval();
        uint32_t read = dut->prdata;
        bool ready = dut->pready;
        if (error) *error = dut->pslverr;
        pclk_edge(true);
        dut->psel = 0;
        dut->penable = 0;
        dut->pwrite = 0;
        dut->eval();
        return ready ? read : 0xdeadbeef;
    }
    void write(uint8_t addr, uint32_t value) { apb(true, addr, value); }
    uint32_t read(uint8_t addr) { return apb(false, addr, 0); }

    // the input rate steps by a factor with no gap: the ring itself does not move
    void rate_step(double factor) {
        r0 /= factor;
        ratio_filtered /= factor;
    }

    double mean_ratio_reset() {
        double m = ratio_slots ? ratio_sum / ratio_slots : 0;
        ratio_sum = 0;
        ratio_slots = 0;
        return m;
    }
};

// r0 that puts rate/2 at a fractional code
static double r0_for(double code) { return 1.0 / std::pow(1.011, code); }

static Checks c;

// acquisition from cold start, returning words to tracking or -1
static long acquire(Lane &lane, long limit, bool *fcode_constant = nullptr, long *restarts = nullptr) {
    int frozen = -1;
    bool constant = true;
    long restart_count = 0;
    int last_state = -1;
    long n = lane.until(limit, [&] { return lane.dut->state == ST_TRACK; }, [&] {
        int s = lane.dut->state;
        if (s == ST_RESET && last_state > ST_RESET) restart_count++;
        if (s == ST_PHASE || s == ST_TRACK) {
            if (frozen < 0) frozen = lane.dut->fcode;
            else if (lane.dut->fcode != frozen) constant = false;
        } else {
            frozen = -1;
        }
        last_state = s;
    });
    if (fcode_constant) *fcode_constant = constant;
    if (restarts) *restarts = restart_count;
    return n;
}

static void test_acquisition_and_prbs(int order, double target) {
    char name[96];
    Lane lane(r0_for(target), order, 0.0, 11 + order);
    bool constant = false;
    long restarts = 0;
    double ratio_at_lock = 0;
    int fine_code = -1;
    std::vector<int> codes;
    long n = lane.until(60000, [&] { return lane.dut->freq_lock; }, [&] { codes.push_back(lane.dut->fcode); });
    if (n > 0) {
        lane.mean_ratio_reset();
        fine_code = lane.dut->fcode;
    }

    // the code's fraction moves into icode at lock: mean fcode over the quiet window against
    // the frozen code plus the icode offset over k_fi (24)
    double before = 0, after = 0;
    for (size_t i = codes.size() > 65 ? codes.size() - 65 : 0; i + 1 < codes.size(); i++) before += codes[i] / 64.0;
    lane.run(16, [&] { after += lane.dut->icode / 16.0; });
    double moved = fine_code + (after - 64) / 24;
    snprintf(name, sizeof name, "handover_prbs%d", order);
    c.expect(n > 0 && std::fabs(before - moved) < 0.08, name,
             "mean fcode %.3f before lock, %d + (%.2f - 64)/24 = %.3f after", before, fine_code, after, moved);
    long m = acquire(lane, 20000, &constant, &restarts);
    if (m > 0) m += 16;
    snprintf(name, sizeof name, "acquire_prbs%d", order);
    c.expect(n > 0 && m > 0 && restarts == 0, name, "freq lock after %ld words, tracking %ld later, restarts %ld, fcode %d",
             n, m, restarts, lane.dut->fcode);

    // the phase loop holds fcode at the code frozen at frequency lock (R4)
    long words_tracking = 6000;
    int code = lane.dut->fcode;
    bool held = true, stayed = true;
    lane.run(words_tracking, [&] {
        if (lane.dut->fcode != code) held = false;
        if (lane.dut->state != ST_TRACK) stayed = false;
    });
    ratio_at_lock = lane.mean_ratio_reset();
    snprintf(name, sizeof name, "fcode_constant_prbs%d", order);
    c.expect(constant && held && stayed && std::abs(code - fine_code) <= 1, name,
             "fcode %d through phase and %ld tracking words, still tracking %d, mean ring/(rate/2) - 1 = %.0f ppm",
             code, words_tracking, stayed, (ratio_at_lock - 1) * 1e6);

    // prbs checker on the recovered words
    const uint32_t prbs_on = 0x1 | (order == 31 ? 0x2 : 0);
    lane.write(A_PRBS, prbs_on);
    lane.run(200);
    lane.write(A_PRBS, prbs_on | 0x10);
    lane.run(2000);
    uint32_t status = lane.read(A_STATUS);
    uint32_t errors = lane.read(A_ERRORS);
    snprintf(name, sizeof name, "prbs%d_clean", order);
    c.expect(((status >> 6) & 1) && errors == 0, name, "checker locked %u, errors %u in 2000 words",
             (status >> 6) & 1, errors);

    lane.flips = 5;
    lane.run(64 * 6 + 200);
    errors = lane.read(A_ERRORS);
    snprintf(name, sizeof name, "prbs%d_injected", order);
    c.expect(errors == 5, name, "5 data samples inverted, %u errors counted", errors);

    lane.write(A_PRBS, prbs_on | 0x10);
    lane.run(50);
    errors = lane.read(A_ERRORS);
    snprintf(name, sizeof name, "prbs%d_clear", order);
    c.expect(errors == 0, name, "errors after clear %u", errors);

    // generator looped into the checker, with one inverted bit each command
    lane.write(A_PRBS, prbs_on | 0x4);
    lane.run(100);
    lane.write(A_PRBS, prbs_on | 0x4 | 0x10);
    lane.run(20);
    for (int i = 0; i < 3; i++) {
        lane.write(A_PRBS, prbs_on | 0x4 | 0x8);
        lane.run(20);
    }
    errors = lane.read(A_ERRORS);
    snprintf(name, sizeof name, "prbs%d_loop_inject", order);
    c.expect(errors == 3, name, "3 injected, %u counted", errors);
}

static void test_forced_fc() {
    Lane lane(r0_for(40.3));
    lane.cfd_mode = Lane::CFD_FORCED;
    bool monotonic = true, wrapped = false;
    int last = 0;
    long at_top = -1, flagged = -1;
    lane.until(127 * 32 + 3000, [&] { return lane.dut->over_range; }, [&] {
        int f = lane.dut->fcode;
        if (f < last) {
            monotonic = false;
            if (last == 127) wrapped = true;
        }
        if (f == 127 && at_top < 0) at_top = lane.words;
        if (lane.dut->over_range && flagged < 0) flagged = lane.words;
        last = f;
    });
    long held = (at_top >= 0 && flagged >= 0) ? flagged - at_top : -1;
    c.expect(at_top > 0 && monotonic && !wrapped, "forced_fc_reaches_127",
             "code 127 at word %ld, monotonic %d, wrapped %d", at_top, monotonic, wrapped);
    // fcode is registered one word after the accumulator reaches the top
    c.expect(held >= 2047 && held <= 2048 + 64 + 8, "forced_fc_over_range_after_2048",
             "over_range %ld words after fcode showed 127", held);

    // restart keeps the flag; a write of one clears it
    lane.run(100);
    bool restarted = lane.dut->fcode < 127 && lane.dut->over_range;
    uint32_t flags = lane.read(A_FLAGS);
    c.expect(restarted && (flags & 1), "over_range_sticky", "fcode %d after restart, flag %d, FLAGS 0x%x",
             lane.dut->fcode, lane.dut->over_range, flags);
    lane.write(A_FLAGS, 0x1);
    lane.run(20);
    flags = lane.read(A_FLAGS);
    c.expect(!lane.dut->over_range && !(flags & 1), "over_range_clear", "flag %d, FLAGS 0x%x",
             lane.dut->over_range, flags);
}

static void test_top_clamp() {
    // ring 1.5 % short of rate/2 at full code, coarse detector firing only below the top
    Lane lane(r0_for(127) * 0.985);
    lane.cfd_mode = Lane::CFD_BELOW_TOP;
    bool wrapped = false, went_fine = false;
    int last = 0;
    long n = lane.until(127 * 32 + 4000 + 16384 + 200, [&] { return lane.dut->over_range; }, [&] {
        int f = lane.dut->fcode;
        if (last >= 120 && f < 100) wrapped = true;
        if (lane.dut->state == ST_FINE) went_fine = true;
        last = f;
    });
    c.expect(n > 0 && went_fine && !wrapped, "ff_up_at_top_no_wrap",
             "fine loop at the top clamp, over_range after %ld words, wrapped %d", n, wrapped);

    // integral path at its clamp at full code: drift the ring slow while tracking
    Lane track(r0_for(125.6));
    long m = acquire(track, 40000);
    bool icode_wrapped = false, reached = false, recentred = false;
    int last_i = track.dut->icode, first_f = track.dut->fcode;
    long lost = track.until(60000, [&] { return track.dut->state == ST_RESET || track.dut->state == ST_COARSE; }, [&] {
        track.drift *= 1 - 8e-7;
        int i = track.dut->icode;
        if (last_i >= 100 && i < 28) icode_wrapped = true;
        if (i == 127) reached = true;
        if (track.dut->fcode == 127 && first_f < 127) recentred = true;
        last_i = i;
    });
    c.expect(m > 0 && lost > 0 && recentred && reached && !icode_wrapped, "icode_clamp_no_wrap",
             "tracking after %ld words at fcode %d, re-centred to 127 %d, icode reached 127 %d, wrapped %d, loss of lock after %ld",
             m, first_f, recentred, reached, icode_wrapped, lost);
}

static void test_idle(DataSource::Kind kind, const char *label) {
    char name[96];
    Lane lane(r0_for(40.3));
    lane.data.kind = kind;
    bool locked = false, left_coarse = false;
    long flagged = lane.until(4000, [&] { return lane.dut->no_data; });
    lane.run(4000, [&] {
        if (lane.dut->freq_lock) locked = true;
        if (lane.dut->state != ST_COARSE) left_coarse = true;
    });
    snprintf(name, sizeof name, "idle_%s_no_data", label);
    c.expect(flagged > 0 && flagged <= 256 + 40 && lane.dut->no_data && !locked && !left_coarse && lane.dut->fcode == 0,
             name, "no_data after %ld words, lock %d, left coarse %d, fcode %d", flagged, locked, left_coarse,
             lane.dut->fcode);

    lane.data.kind = DataSource::PRBS;
    long n = acquire(lane, 40000);
    uint32_t flags = lane.read(A_FLAGS);
    snprintf(name, sizeof name, "idle_%s_reacquire", label);
    c.expect(n > 0 && !lane.dut->no_data && (flags & 4), name, "tracking %ld words after data returned, FLAGS 0x%x", n,
             flags);
}

static void test_data_lost_while_tracking() {
    Lane lane(r0_for(55.6), 31, 0.0, 5);
    long n = acquire(lane, 40000);
    lane.data.kind = DataSource::ZEROS;
    bool locked_after = false;
    long gone = lane.until(1000, [&] { return lane.dut->no_data; });
    lane.run(2000, [&] { if (lane.dut->freq_lock) locked_after = true; });
    lane.data.kind = DataSource::PRBS;
    long back = acquire(lane, 40000);
    c.expect(n > 0 && gone > 0 && !locked_after && back > 0, "data_lost_while_tracking",
             "tracking after %ld, no_data %ld words after the data stopped, lock while idle %d, tracking again %ld words after it returned",
             n, gone, locked_after, back);
}

static void test_under_range() {
    // ring at code 0 2.6 x rate/2: no fc_up at code 0 in either band
    Lane lane(2.6);
    // one restart and one under_range clear first, so the command counts are not at reset
    lane.run(20);
    lane.write(A_FLAGS, 0x2);
    lane.write(A_CONTROL, 0x2);
    long lowered = -1;
    long flagged = lane.until(3000, [&] { return lane.dut->under_range; }, [&] {
        if (lane.dut->band && lowered < 0) lowered = lane.words;
    });
    bool held = true;
    lane.run(3000, [&] {
        if (lane.dut->state != ST_UNDER || lane.dut->fcode != 0 || !lane.dut->band) held = false;
    });
    c.expect(lowered > 0 && flagged > 0 && flagged <= 2 * (16 + 8 * 32) + 60 && held, "under_range_at_code_0",
             "lower band at word %ld, under_range after %ld words, held at code 0 in the lower band for 3000 words %d",
             lowered, flagged, held);

    // the rate rises into the upper band: start again within a re-test, flag kept (S9)
    lane.r0 = r0_for(30.5);
    long restarted = lane.until(1100, [&] { return lane.dut->state != ST_UNDER; });
    long n = acquire(lane, 40000);
    c.expect(restarted > 0 && n > 0 && lane.dut->under_range && !lane.dut->band, "under_range_reacquire",
             "left the hold after %ld words, tracking %ld later in band %d, flag kept %d", restarted, n,
             lane.dut->band, lane.dut->under_range);

    // a bus reset alone leaves the loop and the sticky flag alone
    lane.dut->presetn = 0;
    lane.run(4);
    lane.dut->presetn = 1;
    bool stayed = true;
    lane.run(300, [&] { if (lane.dut->state != ST_TRACK || !lane.dut->under_range) stayed = false; });
    uint32_t flags = lane.read(A_FLAGS);
    c.expect(stayed && (flags & 2), "bus_reset_alone", "still tracking with under_range %d, FLAGS 0x%x", stayed, flags);
}

static void test_band() {
    // ring at code 0 1.3 x rate/2: the lower band, tracking at code 39.4 with no flag
    Lane lane(1.3, 31, 0.0, 17);
    long n = acquire(lane, 40000);
    long ratio_words = 4000;
    lane.mean_ratio_reset();
    lane.run(ratio_words);
    double ratio = lane.mean_ratio_reset();
    c.expect(n > 0 && lane.dut->band && !lane.dut->under_range && std::abs(lane.dut->fcode - 39) <= 2 &&
             std::fabs(ratio - 1) < 1e-3, "band_lower_at_code_0",
             "tracking %ld words from reset in band %d at fcode %d, under_range %d, mean sampling clock/(rate/2) - 1 = %.0f ppm",
             n, lane.dut->band, lane.dut->fcode, lane.dut->under_range, (ratio - 1) * 1e6);

    // lower band forced from reset: the upper band's range test is skipped
    Lane forced(2 * r0_for(40.3), 7, 0.0, 19);
    forced.write(A_BAND, BAND_LOWER);
    bool upper_seen = false;
    long m = acquire(forced, 40000, nullptr, nullptr);
    forced.run(10, [&] { if (!forced.dut->band) upper_seen = true; });
    uint32_t status = forced.read(A_STATUS);
    c.expect(m > 0 && forced.dut->band && (status >> 7 & 1) && std::abs(forced.dut->fcode - 40) <= 1 &&
             forced.read(A_BAND) == BAND_LOWER, "band_forced_lower",
             "tracking after %ld words at fcode %d, band %d, STATUS band %u", m, forced.dut->fcode,
             forced.dut->band, status >> 7 & 1);

    // auto again: the lock is kept
    forced.write(A_BAND, BAND_AUTO);
    bool stayed = true;
    forced.run(3000, [&] { if (forced.dut->state != ST_TRACK || !forced.dut->band) stayed = false; });
    c.expect(stayed && !upper_seen, "band_auto_keeps_lock", "still tracking in the lower band %d", stayed);

    // upper band forced: restart in it, under_range at code 0 and the hold (the ring at code 0
    // is 1.29 x rate/2 there)
    forced.write(A_BAND, BAND_UPPER);
    long flagged = forced.until(1000, [&] { return forced.dut->under_range; });
    bool held = true;
    forced.run(2000, [&] { if (forced.dut->state != ST_UNDER || forced.dut->band) held = false; });
    c.expect(flagged > 0 && held, "band_forced_upper_under_range",
             "under_range %ld words after the write, held in the upper band for 2000 words %d", flagged, held);

    // auto again from that hold: the lower band, flag kept
    forced.write(A_BAND, BAND_AUTO);
    long back = acquire(forced, 40000);
    c.expect(back > 0 && forced.dut->band && forced.dut->under_range && std::abs(forced.dut->fcode - 40) <= 1,
             "band_auto_from_upper_hold", "tracking %ld words after the write in band %d at fcode %d, flag kept %d",
             back, forced.dut->band, forced.dut->fcode, forced.dut->under_range);
}

static void test_rate_halved() {
    Lane lane(r0_for(100.3), 7, 0.0, 3);
    long n = acquire(lane, 40000);
    int before = lane.dut->fcode;
    lane.data.repeat = 2;
    lane.rate_scale = 0.5;
    long lost = lane.until(3000, [&] { return !lane.dut->freq_lock; });
    long back = acquire(lane, 60000);
    int after = lane.dut->fcode;
    c.expect(n > 0 && lost > 0 && lost <= 1024 + 64 && back > 0 && std::abs(after - 37) <= 2, "rate_halved_in_tracking",
             "tracking at fcode %d, lock lost %ld words after the rate halved, tracking again after %ld at fcode %d",
             before, lost, back, after);
}

static void test_rate_step(double factor, double code_before) {
    char name[96];
    Lane lane(r0_for(code_before), 31, 0.0, 21);
    long n = acquire(lane, 40000);
    int before = lane.dut->fcode;
    lane.rate_step(factor);
    long lost = lane.until(3000, [&] { return !lane.dut->freq_lock; });
    long back = acquire(lane, 60000);
    double expect = code_before + std::log(factor) / std::log(1.011);
    int after = lane.dut->fcode;
    snprintf(name, sizeof name, "rate_step_%.2f", factor);
    c.expect(n > 0 && lost > 0 && back > 0 && std::fabs(after - expect) <= 1.5, name,
             "tracking at fcode %d, lock lost %ld words after the step, tracking again after %ld at fcode %d (rate/2 at %.1f)",
             before, lost, back, after, expect);
}

static void test_drift() {
    Lane lane(r0_for(60.5), 31, 0.0, 9);
    long n = acquire(lane, 40000);
    int first = lane.dut->fcode;
    bool left = false;
    lane.run(40000, [&] {
        lane.drift *= 1 + 6e-7;
        if (lane.dut->state != ST_TRACK) left = true;
    });
    int last = lane.dut->fcode;
    c.expect(n > 0 && !left && last < first, "drift_recentres",
             "ring drifted %.2f %% fast while tracking, fcode %d -> %d, left tracking %d", (lane.drift - 1) * 100, first,
             last, left);
}

// the first re-centring from the frozen code: direction and weight latched when the ramp starts,
// its length, and the jump of the mean icode across it. The drift stops when the ramp starts,
// and the integral path takes up the weight's error during the 512 words of the ramp.
struct Recentre {
    long start = -1, words = 0;
    int up = -1, weight = -1;
    double jump = 0;
};

static const long RAMP_WORDS = 512;

static Recentre recentre(Lane &lane, double drift_step, long limit) {
    Recentre r;
    auto *root = lane.dut->rootp;
    std::vector<int> icodes;
    long end = -1;
    lane.until(limit, [&] { return end >= 0 && (long)icodes.size() >= end + 72; }, [&] {
        if (r.start < 0) lane.drift *= 1 + drift_step;
        icodes.push_back(lane.dut->icode);
        int ramp = root->wk_logic__DOT__sequencer__DOT__ramp;
        long now = (long)icodes.size() - 1;
        if (r.start < 0 && ramp != 0) {
            r.start = now;
            r.up = root->wk_logic__DOT__sequencer__DOT__ramp_up;
            r.weight = root->wk_logic__DOT__sequencer__DOT__ramp_weight;
        } else if (r.start >= 0 && end < 0 && ramp == 0) {
            end = now;
            r.words = end - r.start;
        }
    });
    if (r.start < 40 || end < 0 || end + 72 > (long)icodes.size()) return r;
    double before = 0, after = 0;
    for (long i = r.start - 40; i < r.start - 8; i++) before += icodes[i] / 32.0;
    for (long i = end + 40; i < end + 72; i++) after += icodes[i] / 32.0;
    r.jump = after - before;
    return r;
}

static void test_recentre_weights() {
    Lane lane(r0_for(60.5), 31, 0.0, 9);
    long n = acquire(lane, 40000);
    lane.write(A_LOOP, 23 | 1 << 8 | 25 << 16);
    int first = lane.dut->fcode;
    Recentre up = recentre(lane, -6e-7, 40000);
    int middle = lane.dut->fcode;
    lane.run(2000);
    Recentre down = recentre(lane, 6e-7, 60000);
    int last = lane.dut->fcode;
    c.expect(n > 0 && middle == first + 1 && last == middle - 1 && up.up == 1 && up.weight == 23 &&
             down.up == 0 && down.weight == 25 && up.words == RAMP_WORDS && down.words == RAMP_WORDS &&
             std::fabs(up.jump + 23.5) < 1.5 && std::fabs(down.jump - 24.5) < 1.5,
             "recentre_weights",
             "k_fi 23, k_fi_down 25: fcode %d -> %d, up %d weight %d over %ld words, icode %+.2f; fcode -> %d, "
             "up %d weight %d over %ld words, icode %+.2f",
             first, middle, up.up, up.weight, up.words, up.jump, last, down.up, down.weight, down.words, down.jump);
}

// the integral share of a re-centring waits ramp_lag words and then runs its own 512 words
static void test_ramp_lag() {
    Lane lane(r0_for(60.5), 31, 0.0, 9);
    long n = acquire(lane, 40000);
    lane.write(A_LOOP, 24 | 1 << 8 | 24 << 16 | 10 << 24);
    auto *root = lane.dut->rootp;
    long start = -1, first_i = -1, end_f = -1, end_i = -1;
    lane.until(60000, [&] { return end_i >= 0; }, [&] {
        if (start < 0) lane.drift *= 1 - 6e-7;
        int ramp = root->wk_logic__DOT__sequencer__DOT__ramp;
        int ramp_i = root->wk_logic__DOT__sequencer__DOT__ramp_i;
        if (start < 0 && ramp != 0) start = lane.words;
        if (start >= 0 && first_i < 0 && ramp_i != 0 && ramp_i < RAMP_WORDS) first_i = lane.words;
        if (start >= 0 && end_f < 0 && ramp == 0) end_f = lane.words;
        if (first_i >= 0 && end_i < 0 && ramp_i == 0) end_i = lane.words;
    });
    c.expect(n > 0 && start > 0 && first_i - start == 11 && end_i - end_f == 10 && end_f - start == RAMP_WORDS,
             "ramp_lag_10", "ramp from word %ld, integral share from %ld, frequency share ends %ld, integral %ld",
             start, first_i, end_f, end_i);
}

static void test_apb() {
    Lane lane(r0_for(40.3));
    lane.run(40);
    bool error = false;
    uint32_t control = lane.apb(false, A_CONTROL, 0, &error);
    uint32_t loop = lane.read(A_LOOP);
    uint32_t prbs = lane.read(A_PRBS);
    uint32_t flags = lane.read(A_FLAGS);
    uint32_t errors = lane.read(A_ERRORS);
    uint32_t band = lane.read(A_BAND);
    c.expect(control == 0 && loop == (24u | 1u << 8 | 24u << 16 | 8u << 24) && prbs == 0 && flags == 0 && errors == 0 &&
             band == 0 && !error,
             "apb_reset_values", "CONTROL 0x%x LOOP 0x%x PRBS 0x%x FLAGS 0x%x ERRORS 0x%x BAND 0x%x", control, loop,
             prbs, flags, errors, band);
    lane.write(A_LOOP, 24 | 5 << 8 | 27 << 16);
    lane.write(A_PRBS, 0x1f);
    lane.write(A_BAND, 0xf);
    uint32_t loop_back = lane.read(A_LOOP), prbs_back = lane.read(A_PRBS), band_back = lane.read(A_BAND);
    lane.write(A_BAND, BAND_AUTO);
    lane.write(A_PRBS, 0);
    lane.write(A_LOOP, 24 | 1 << 8 | 24 << 16);
    lane.write(A_CONTROL, 0x1);
    uint32_t control_back = lane.read(A_CONTROL);
    c.expect(loop_back == (24u | 5u << 8 | 27u << 16) && prbs_back == 0x7 && control_back == 1 && band_back == 3,
             "apb_write_read", "LOOP 0x%x PRBS 0x%x (commands read 0) CONTROL 0x%x BAND 0x%x", loop_back, prbs_back,
             control_back, band_back);
    lane.apb(false, 0x40, 0, &error);
    bool error_write = false;
    lane.apb(true, 0x44, 0xffffffff, &error_write);
    bool ok_error = false;
    lane.apb(false, A_STATUS, 0, &ok_error);
    c.expect(error && error_write && !ok_error, "apb_slave_error", "unmapped read %d write %d, status read %d", error,
             error_write, ok_error);
    lane.run(300);
    uint32_t status = lane.read(A_STATUS);
    c.expect((status & 7) == lane.dut->state && ((status >> 16) & 0x7f) == lane.dut->fcode &&
             ((status >> 7) & 1) == lane.dut->band, "apb_status",
             "STATUS 0x%08x state %d fcode %d band %d", status, lane.dut->state, lane.dut->fcode, lane.dut->band);

    // hold_fll keeps the phase loop off after frequency lock
    long n = lane.until(60000, [&] { return lane.dut->freq_lock; });
    bool phase_on = false;
    lane.run(3000, [&] { if (lane.dut->pd_en || lane.dut->state != ST_FINE) phase_on = true; });
    lane.write(A_CONTROL, 0);
    long m = lane.until(200, [&] { return lane.dut->state == ST_PHASE; });
    c.expect(n > 0 && !phase_on && m > 0, "apb_hold_fll", "lock after %ld, phase loop off for 3000 words %d, phase %ld words after release",
             n, !phase_on, m);

    // soft restart
    lane.write(A_CONTROL, 0x2);
    long r = lane.until(100, [&] { return lane.dut->state == ST_RESET; });
    c.expect(r > 0, "apb_soft_restart", "restart %ld words after the command", r);
}

static const uint32_t STATUS_PRBS_LOCKED = 1u << 6, STATUS_ALIVE = 1u << 11;

// data stuck at 0 or 1 with PRBS on: the checker unlocks, keeps counting and never locks on the
// flat history; it locks again once data and tracking return
static void test_prbs_stuck(DataSource::Kind kind, const char *label) {
    char name[96];
    Lane lane(r0_for(50.4), 7, 0.0, 23);
    long n = acquire(lane, 40000);
    lane.write(A_PRBS, 0x1);
    lane.run(200);
    lane.write(A_PRBS, 0x1 | 0x10);
    lane.run(500);
    uint32_t before = lane.read(A_STATUS);
    uint32_t clean = lane.read(A_ERRORS);
    lane.data.kind = kind;
    lane.run(100);
    uint32_t first = lane.read(A_ERRORS);
    bool relocked = false;
    lane.run(4000, [&] {
        if (lane.words % 200 == 0 && (lane.read(A_STATUS) & STATUS_PRBS_LOCKED)) relocked = true;
    });
    uint32_t last = lane.read(A_ERRORS);
    uint32_t status = lane.read(A_STATUS);
    snprintf(name, sizeof name, "prbs_stuck_%s", label);
    c.expect(n > 0 && (before & STATUS_PRBS_LOCKED) && clean == 0 && !relocked && !(status & STATUS_PRBS_LOCKED) &&
             first > 0 && last > first + 4000 * 4, name,
             "locked %d with %u errors before, stuck for 4100 words: relocked %d, errors %u after 100 words, %u after 4100",
             (before & STATUS_PRBS_LOCKED) != 0, clean, relocked, first, last);

    lane.data.kind = DataSource::PRBS;
    long back = acquire(lane, 40000);
    lane.run(200);
    lane.write(A_PRBS, 0x1 | 0x10);
    lane.run(500);
    status = lane.read(A_STATUS);
    uint32_t errors = lane.read(A_ERRORS);
    snprintf(name, sizeof name, "prbs_stuck_%s_relock", label);
    c.expect(back > 0 && (status & STATUS_PRBS_LOCKED) && errors == 0, name,
             "tracking %ld words after data returned, checker locked %d, errors %u in 500 words", back,
             (status & STATUS_PRBS_LOCKED) != 0, errors);
}

// wclk stops while tracking: STATUS keeps its last snapshot, the clock-alive bit falls, and it
// rises again once wclk runs
static void test_clock_stopped() {
    Lane lane(r0_for(70.4), 31, 0.0, 29);
    long n = acquire(lane, 40000);
    lane.run(100);
    uint32_t running = lane.read(A_STATUS);
    lane.stop_wclk();
    lane.run_pclk(300);
    uint32_t early = lane.read(A_STATUS);
    lane.run_pclk(200);
    uint32_t stopped = lane.read(A_STATUS);
    lane.start_wclk();
    lane.run(20);
    uint32_t again = lane.read(A_STATUS);
    c.expect(n > 0 && (running & STATUS_ALIVE) && (early & STATUS_ALIVE) && !(stopped & STATUS_ALIVE) &&
             ((stopped >> 4) & 1) && (again & STATUS_ALIVE), "clock_alive_wclk_stopped",
             "alive %d while tracking, %d after 300 pclk periods stopped, %d after 500 (tracking still read %d), "
             "%d 20 words after wclk ran again",
             (running & STATUS_ALIVE) != 0, (early & STATUS_ALIVE) != 0, (stopped & STATUS_ALIVE) != 0,
             (stopped >> 4) & 1, (again & STATUS_ALIVE) != 0);
}

// wck within 100 ppm of pclk, either side: the bit stays up at every read
static void test_clock_near_pclk(double ppm) {
    char name[96];
    Lane lane(r0_for(70.4), 7, 0.0, 31);
    lane.pclk_ui = 16.0 * (1 + ppm * 1e-6);
    long n = acquire(lane, 40000);
    long reads = 0, dead = 0;
    lane.run(30000, [&] {
        if (lane.words % 100 == 0) {
            reads++;
            if (!(lane.read(A_STATUS) & STATUS_ALIVE)) dead++;
        }
    });
    snprintf(name, sizeof name, "clock_alive_pclk_%+.0fppm", ppm);
    c.expect(n > 0 && reads >= 290 && dead == 0, name,
             "pclk period 16 UI %+.0f ppm, wck 16 UI while tracking: %ld of %ld reads over 30000 words not alive",
             ppm, dead, reads);
}

// code 127 at an in-range rate with fc_up in about one dwell in six: the top test hands over to
// the fine loop with no over_range (review R6)
static void test_top_in_range() {
    Lane lane(r0_for(126.73), 7, 0.0, 37);
    lane.cfd_mode = Lane::CFD_CLIMB;
    lane.burst_period = 192;
    long top_words = 0, fine_from_top = -1;
    bool flagged = false;
    long n = lane.until(40000, [&] { return lane.dut->state == ST_TRACK; }, [&] {
        if (lane.dut->state == ST_COARSE && lane.dut->fcode == 127) top_words++;
        if (lane.dut->state == ST_FINE && fine_from_top < 0) fine_from_top = top_words;
        if (lane.dut->over_range) flagged = true;
    });
    lane.run(2000, [&] { if (lane.dut->over_range) flagged = true; });
    c.expect(n > 0 && fine_from_top > 63 * 32 && !flagged && lane.dut->state == ST_TRACK && lane.dut->fcode >= 126,
             "top_in_range_no_over_range",
             "fine loop after %ld words at code 127, tracking after %ld words at fcode %d, over_range %d",
             fine_from_top, n, lane.dut->fcode, flagged);
}

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    test_apb();
    test_acquisition_and_prbs(7, 40.3);
    test_acquisition_and_prbs(31, 40.7);
    test_forced_fc();
    test_top_clamp();
    test_idle(DataSource::ZEROS, "zeros");
    test_idle(DataSource::ONES, "ones");
    test_data_lost_while_tracking();
    test_under_range();
    test_band();
    test_rate_halved();
    test_rate_step(1.25, 40.3);
    test_rate_step(0.85, 40.3);
    test_drift();
    test_recentre_weights();
    test_ramp_lag();
    test_prbs_stuck(DataSource::ZEROS, "zeros");
    test_prbs_stuck(DataSource::ONES, "ones");
    test_clock_stopped();
    test_clock_near_pclk(100);
    test_clock_near_pclk(-100);
    test_top_in_range();
    return c.finish();
}
