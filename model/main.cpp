// steps the model one period of the samplers' clock at a time and drives the register bus
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <vector>

#include "Vwk_model.h"
#include "verilated.h"

struct Access {
    double ui;
    bool write;
    int origin;
    unsigned addr;
    unsigned data;
    bool host;
};

const unsigned STATUS_ADDR = 0x14, LOOP_ADDR = 0x04;
const unsigned K_FI_DOWN_FIELD = 0x7f0000;
const long HOST_POLL_PERIODS = 2048;
const long HOST_SEARCH_POLL_PERIODS = 256;
const int SEARCH_READS = 8;
const int ST_FINE = 2;

static double arg_real(int argc, char** argv, const char* name, double dflt) {
    size_t n = strlen(name);
    for (int i = 1; i < argc; i++)
        if (!strncmp(argv[i], name, n) && argv[i][n] == '=') return atof(argv[i] + n + 1);
    return dflt;
}

// the LOOP word the host writes at each frequency code, one hex word a line
static std::vector<unsigned> read_loop_table(const char* path) {
    std::vector<unsigned> table;
    FILE* f = fopen(path, "r");
    if (!f) return table;
    unsigned word;
    while (fscanf(f, "%x", &word) == 1) table.push_back(word);
    fclose(f);
    return table;
}

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vwk_model>(context.get());

    // bus accesses in order: +apb=UI:ADDR:DATA writes, +apbr=UI:ADDR reads; the l and t forms
    // (+apbl, +apbrl, +apbt, +apbrt) count UI from the first frequency lock or tracking instant
    enum { FROM_START, FROM_LOCK, FROM_TRACK };
    std::vector<Access> bus;
    for (int i = 1; i < argc; i++) {
        unsigned addr = 0, data = 0;
        double ui = 0;
        if (sscanf(argv[i], "+apb=%lf:%x:%x", &ui, &addr, &data) == 3)
            bus.push_back({ui, true, FROM_START, addr, data, false});
        else if (sscanf(argv[i], "+apbr=%lf:%x", &ui, &addr) == 2)
            bus.push_back({ui, false, FROM_START, addr, 0, false});
        else if (sscanf(argv[i], "+apbl=%lf:%x:%x", &ui, &addr, &data) == 3)
            bus.push_back({ui, true, FROM_LOCK, addr, data, false});
        else if (sscanf(argv[i], "+apbrl=%lf:%x", &ui, &addr) == 2)
            bus.push_back({ui, false, FROM_LOCK, addr, 0, false});
        else if (sscanf(argv[i], "+apbt=%lf:%x:%x", &ui, &addr, &data) == 3)
            bus.push_back({ui, true, FROM_TRACK, addr, data, false});
        else if (sscanf(argv[i], "+apbrt=%lf:%x", &ui, &addr) == 2)
            bus.push_back({ui, false, FROM_TRACK, addr, 0, false});
    }

    // host: polls STATUS and writes re-centring weights into LOOP from its table (+host_loop=FILE,
    // 128 words), counting its own bus clock and never the data rate. During the fine search it
    // takes k_fi from the lower and k_fi_down from the upper of the codes seen in its last eight
    // reads, if they are neighbours; once the code has held for two polls while locked, it writes
    // that code's word.
    std::vector<unsigned> loop_table;
    for (int i = 1; i < argc; i++)
        if (!strncmp(argv[i], "+host_loop=", 11)) {
            loop_table = read_loop_table(argv[i] + 11);
            if (loop_table.size() != 128) {
                fprintf(stderr, "host_loop: %zu words in %s, 128 expected\n", loop_table.size(), argv[i] + 11);
                return 1;
            }
        }
    bool host_on = !loop_table.empty();
    long host_next_period = HOST_POLL_PERIODS;
    int host_last_code = -1;
    unsigned host_word = 0, host_due_word = 0;
    bool host_write_due = false, host_searching = false;
    std::vector<int> search_codes;
    Access current = {0, false, FROM_START, 0, 0, false};
    double max_ui = arg_real(argc, argv, "+max_ui", 1e5);
    double after_lock_ui = arg_real(argc, argv, "+stop_lock_ui", 0);
    double after_track_ui = arg_real(argc, argv, "+stop_track_ui", 0);

    top->presetn = 0;
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->paddr = 0;
    top->pwdata = 0;
    size_t next = 0;
    int phase = 0;
    double lock_ui = -1, track_ui = -1, origin_ui[3] = {0, -1, -1};
    long periods = 0;

    while (!context->gotFinish()) {
        // one period of the samplers' clock; pclk runs with it
        top->tick = 1;
        top->pclk = 1;
        top->eval();
        if (phase == 2 && !current.write && !current.host)
            printf("apb_read %.1f %02x %08x\n", top->t_now_ui, current.addr, top->prdata);
        if (phase == 2 && !current.write && current.host) {
            unsigned status = top->prdata;
            int code = (status >> 16) & 0x7f;
            bool locked = (status >> 3) & 1;
            host_searching = (status & 7) == ST_FINE && !locked;
            if (!host_searching) search_codes.clear();
            if (host_searching) {
                search_codes.push_back(code);
                if ((int)search_codes.size() > SEARCH_READS) search_codes.erase(search_codes.begin());
                int low = *std::min_element(search_codes.begin(), search_codes.end());
                int high = *std::max_element(search_codes.begin(), search_codes.end());
                unsigned word = (loop_table[low] & ~K_FI_DOWN_FIELD) | (loop_table[high] & K_FI_DOWN_FIELD);
                if (high - low <= 1 && word != host_word) {
                    host_due_word = word;
                    host_write_due = true;
                    printf("host_search %.1f %d %d %08x\n", top->t_now_ui, low, high, word);
                }
            } else if (locked && code == host_last_code && loop_table[code] != host_word) {
                host_due_word = loop_table[code];
                host_write_due = true;
                printf("host_loop %.1f %d %08x\n", top->t_now_ui, code, host_due_word);
            }
            host_last_code = locked ? code : -1;
        }
        top->tick = 0;
        top->pclk = 0;
        top->eval();
        periods++;
        if (periods == 8) top->presetn = 1;

        // bus: setup, access, idle
        bool start = false;
        if (phase == 2) {
            top->psel = 0;
            top->penable = 0;
            top->pwrite = 0;
            phase = 0;
            if (!current.host) next++;
        } else if (phase == 1) {
            top->penable = 1;
            phase = 2;
        } else if (next < bus.size() && periods > 16 && origin_ui[bus[next].origin] >= 0
                   && top->t_now_ui >= origin_ui[bus[next].origin] + bus[next].ui) {
            current = bus[next];
            start = true;
        } else if (host_on && host_write_due) {
            current = {0, true, FROM_START, LOOP_ADDR, host_due_word, true};
            host_word = host_due_word;
            host_write_due = false;
            start = true;
        } else if (host_on && periods > 16 && periods >= host_next_period) {
            current = {0, false, FROM_START, STATUS_ADDR, 0, true};
            host_next_period = periods + (host_searching ? HOST_SEARCH_POLL_PERIODS : HOST_POLL_PERIODS);
            start = true;
        }
        if (start) {
            top->psel = 1;
            top->pwrite = current.write;
            top->paddr = current.addr;
            top->pwdata = current.data;
            phase = 1;
        }
        top->eval();

        // stop rules count from the latest lock or tracking; bus origins from the first
        double ui = top->t_now_ui;
        lock_ui = !top->freq_lock ? -1 : lock_ui < 0 ? ui : lock_ui;
        track_ui = !top->tracking ? -1 : track_ui < 0 ? ui : track_ui;
        if (top->freq_lock && origin_ui[FROM_LOCK] < 0) origin_ui[FROM_LOCK] = ui;
        if (top->tracking && origin_ui[FROM_TRACK] < 0) origin_ui[FROM_TRACK] = ui;
        if (ui >= max_ui) break;
        if (after_lock_ui > 0 && lock_ui >= 0 && ui >= lock_ui + after_lock_ui) break;
        if (after_track_ui > 0 && track_ui >= 0 && ui >= track_ui + after_track_ui) break;
    }
    top->final();
    printf("end_band %d\n", top->band);
    printf("end_ui %.1f\n", top->t_now_ui);
    return 0;
}
