// Verilator harness of rx_logic for the lane model

#include <cstdint>
#include <cstring>

#include "Vrx_logic.h"
#include "verilated.h"

namespace {

// port numbers, in the order of PORTS in lanemodel/logic.py
enum Port {
    CLK_CTL, RST_N, LANE_EN, IDLE_REQ, REG_ADDR, REG_WR, REG_WDATA, REG_RDATA,
    LOCKED, CAL_FAIL, IDLE, CK2G_D, CK2G_E, DQ, EQ, RCLK, WORD,
    PD, PARK, DIV_RST, CAL,
    SGN_I_D, SGN_Q_D, TH_D, DL_D, SGN_I_E, SGN_Q_E, TH_E, DL_E,
    TRIM_D0, TRIM_D1, TRIM_E0, TRIM_E1, PORT_COUNT
};

const char* const NAMES[PORT_COUNT] = {
    "clk_ctl", "rst_n", "lane_en", "idle_req", "reg_addr", "reg_wr", "reg_wdata", "reg_rdata",
    "locked", "cal_fail", "idle", "ck2g_d", "ck2g_e", "dq", "eq", "rclk", "word",
    "pd", "park", "div_rst", "cal",
    "sgn_i_d", "sgn_q_d", "th_d", "dl_d", "sgn_i_e", "sgn_q_e", "th_e", "dl_e",
    "trim_d0", "trim_d1", "trim_e0", "trim_e1",
};

// event kinds, in the order of EVENTS in lanemodel/logic.py
enum Event { D_RISE, D_FALL, E_RISE, E_FALL, DQ_SET, EQ_SET, CTL_RISE, CTL_FALL };

struct Logic {
    VerilatedContext context;
    Vrx_logic* top;
};

// outputs that move the analog side or the sequence, packed for a cheap compare
struct Watch {
    uint32_t control, code_d, code_e, trims;
    bool operator!=(const Watch& other) const {
        return control != other.control || code_d != other.code_d || code_e != other.code_e
            || trims != other.trims;
    }
};

Watch watch(const Vrx_logic* top) {
    Watch w;
    w.control = top->pd | top->park << 1 | top->div_rst << 2 | top->cal << 3 | top->locked << 4
        | top->cal_fail << 5 | top->idle << 6;
    w.code_d = top->th_d | top->dl_d << 16 | top->sgn_i_d << 19 | top->sgn_q_d << 20;
    w.code_e = top->th_e | top->dl_e << 16 | top->sgn_i_e << 19 | top->sgn_q_e << 20;
    w.trims = top->trim_d0 | top->trim_d1 << 6 | top->trim_e0 << 12 | top->trim_e1 << 18;
    return w;
}

}  // namespace

extern "C" {

int logic_port_count() { return PORT_COUNT; }

const char* logic_port_name(int port) {
    return port >= 0 && port < PORT_COUNT ? NAMES[port] : "";
}

// Every flip-flop starts at one, so that the first assertion of rst_n is a
// falling edge on every asynchronous reset net inside. Started at zero, a reset
// that comes from another flip-flop would see no edge, and the flops behind it
// would keep their start value until their own clock ran.
void* logic_new() {
    Logic* logic = new Logic;
    logic->context.randReset(1);
    logic->top = new Vrx_logic{&logic->context};
    Vrx_logic* top = logic->top;
    top->rst_n = 1;
    top->clk_ctl = 0;
    top->lane_en = 0;
    top->idle_req = 0;
    top->reg_addr = 0;
    top->reg_wr = 0;
    top->reg_wdata = 0;
    top->ck2g_d = 0;
    top->ck2g_e = 0;
    top->dq = 0;
    top->eq = 0;
    top->eval();
    return logic;
}

void logic_delete(void* handle) {
    Logic* logic = static_cast<Logic*>(handle);
    logic->top->final();
    delete logic->top;
    delete logic;
}

void logic_set(void* handle, int port, uint32_t value) {
    Vrx_logic* top = static_cast<Logic*>(handle)->top;
    switch (port) {
    case CLK_CTL: top->clk_ctl = value & 1; break;
    case RST_N: top->rst_n = value & 1; break;
    case LANE_EN: top->lane_en = value & 1; break;
    case IDLE_REQ: top->idle_req = value & 1; break;
    case REG_ADDR: top->reg_addr = value & 0x3F; break;
    case REG_WR: top->reg_wr = value & 1; break;
    case REG_WDATA: top->reg_wdata = value & 0xFFFF; break;
    case CK2G_D: top->ck2g_d = value & 1; break;
    case CK2G_E: top->ck2g_e = value & 1; break;
    case DQ: top->dq = value & 0xFF; break;
    case EQ: top->eq = value & 0xFF; break;
    default: break;
    }
}

uint32_t logic_get(void* handle, int port) {
    const Vrx_logic* top = static_cast<Logic*>(handle)->top;
    switch (port) {
    case CLK_CTL: return top->clk_ctl;
    case RST_N: return top->rst_n;
    case LANE_EN: return top->lane_en;
    case IDLE_REQ: return top->idle_req;
    case REG_ADDR: return top->reg_addr;
    case REG_WR: return top->reg_wr;
    case REG_WDATA: return top->reg_wdata;
    case REG_RDATA: return top->reg_rdata;
    case LOCKED: return top->locked;
    case CAL_FAIL: return top->cal_fail;
    case IDLE: return top->idle;
    case CK2G_D: return top->ck2g_d;
    case CK2G_E: return top->ck2g_e;
    case DQ: return top->dq;
    case EQ: return top->eq;
    case RCLK: return top->rclk;
    case WORD: return top->word;
    case PD: return top->pd;
    case PARK: return top->park;
    case DIV_RST: return top->div_rst;
    case CAL: return top->cal;
    case SGN_I_D: return top->sgn_i_d;
    case SGN_Q_D: return top->sgn_q_d;
    case TH_D: return top->th_d;
    case DL_D: return top->dl_d;
    case SGN_I_E: return top->sgn_i_e;
    case SGN_Q_E: return top->sgn_q_e;
    case TH_E: return top->th_e;
    case DL_E: return top->dl_e;
    case TRIM_D0: return top->trim_d0;
    case TRIM_D1: return top->trim_d1;
    case TRIM_E0: return top->trim_e0;
    case TRIM_E1: return top->trim_e1;
    default: return 0xFFFFFFFFu;
    }
}

void logic_eval(void* handle) { static_cast<Logic*>(handle)->top->eval(); }

// every port at once, in port order
void logic_snapshot(void* handle, uint32_t* values) {
    for (int port = 0; port < PORT_COUNT; ++port) values[port] = logic_get(handle, port);
}

// Apply events in order, evaluating after each. Every rising edge of rclk
// appends word to words and the event's index to word_events. Returns the
// index of the first event after which a watched output changed, or count.
int logic_events(void* handle, int count, const int32_t* kinds, const uint32_t* values,
                 uint16_t* words, int32_t* word_events, int32_t* word_count, int word_capacity) {
    Vrx_logic* top = static_cast<Logic*>(handle)->top;
    Watch before = watch(top);
    *word_count = 0;
    for (int i = 0; i < count; ++i) {
        const uint8_t rclk = top->rclk;
        switch (kinds[i]) {
        case D_RISE: top->ck2g_d = 1; break;
        case D_FALL: top->ck2g_d = 0; break;
        case E_RISE: top->ck2g_e = 1; break;
        case E_FALL: top->ck2g_e = 0; break;
        case DQ_SET: top->dq = values[i] & 0xFF; break;
        case EQ_SET: top->eq = values[i] & 0xFF; break;
        case CTL_RISE: top->clk_ctl = 1; break;
        case CTL_FALL: top->clk_ctl = 0; break;
        default: return -1;
        }
        top->eval();
        if (!rclk && top->rclk && *word_count < word_capacity) {
            words[*word_count] = top->word;
            word_events[*word_count] = i;
            ++*word_count;
        }
        if (watch(top) != before) return i;
    }
    return count;
}

// Run clk_ctl alone for up to cycles periods, each a rising then a falling
// edge. With stop set, return after the edge at which a watched output
// changed. Returns the number of edges applied.
long logic_control(void* handle, long cycles, int stop) {
    Vrx_logic* top = static_cast<Logic*>(handle)->top;
    Watch before = watch(top);
    long edges = 0;
    for (long n = 0; n < cycles; ++n) {
        for (int level = 1; level >= 0; --level) {
            top->clk_ctl = level;
            top->eval();
            ++edges;
            if (stop && watch(top) != before) return edges;
        }
    }
    return edges;
}

}  // extern "C"
