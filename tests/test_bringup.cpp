// Tests of the C bring-up driver on a register file stand-in, then its sequence on the nominal model.
#include "bringup.hpp"
#include "mallard.h"

#include <cstdio>
#include <cstring>
#include <functional>
#include <set>
#include <string>

namespace {

int failed = 0;

void check(bool ok, const std::string& what) {
    if (!ok) {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

// Eight registers; a write may be refused or change others through on_write, time advances in delay_us.
struct Fake {
    uint8_t regs[8] = {};
    uint32_t elapsed_us = 0;
    int reads = 0, writes = 0;
    std::function<int(Fake&, uint8_t, uint8_t)> on_write;
    std::function<void(Fake&)> on_time;

    mallard_platform platform() {
        mallard_platform p;
        p.context = this;
        p.read = [](void* c, uint8_t a) -> uint8_t {
            auto* f = static_cast<Fake*>(c);
            ++f->reads;
            return a < 8 ? f->regs[a] : 0;
        };
        p.write = [](void* c, uint8_t a, uint8_t v) -> int {
            auto* f = static_cast<Fake*>(c);
            ++f->writes;
            if (f->on_write) return f->on_write(*f, a, v);
            if (a < 8) f->regs[a] = v;
            return 0;
        };
        p.delay_us = [](void* c, uint32_t us) {
            auto* f = static_cast<Fake*>(c);
            f->elapsed_us += us;
            if (f->on_time) f->on_time(*f);
        };
        return p;
    }
};

// A register file that follows CTRL: OFF without enable, LOCKED a few microseconds after it.
int well_behaved(Fake& f, uint8_t a, uint8_t v) {
    if (a == MALLARD_REG_CTRL) {
        f.regs[a] = v & 0x0d;
        if (v & MALLARD_CTRL_CLEAR)
            f.regs[MALLARD_REG_STATUS] &= (uint8_t)~(MALLARD_STATUS_LOL | MALLARD_STATUS_LOR | MALLARD_STATUS_RATIO_ERR);
        f.regs[MALLARD_REG_STATE] = (v & MALLARD_CTRL_ENABLE) ? MALLARD_STATE_BIAS : MALLARD_STATE_OFF;
        return 0;
    }
    if (a == MALLARD_REG_RATIO) {
        if (v < 10 || v > 20) {
            f.regs[MALLARD_REG_STATUS] |= MALLARD_STATUS_RATIO_ERR;
            return 1;
        }
        f.regs[a] = v;
        return 0;
    }
    if (a == MALLARD_REG_BAND && (v & MALLARD_BAND_RANGE_MASK) == MALLARD_BAND_RANGE_MASK) return 1;
    return a >= 4 ? 1 : (f.regs[a] = v, 0);
}

void lock_after(Fake& f, uint32_t us) {
    f.on_time = [us](Fake& g) {
        if (g.regs[MALLARD_REG_STATE] != MALLARD_STATE_OFF && g.elapsed_us >= us) {
            g.regs[MALLARD_REG_STATE] = MALLARD_STATE_LOCKED;
            g.regs[MALLARD_REG_STATUS] |= MALLARD_STATUS_LOCKED | MALLARD_STATUS_CAL_DONE;
        }
    };
}

void test_arguments() {
    mallard_device d;
    check(mallard_init(nullptr, nullptr) == MALLARD_ERR_ARGUMENT, "init: null device");
    check(mallard_init(&d, nullptr) == MALLARD_ERR_ARGUMENT, "init: null platform");
    mallard_platform p{};
    check(mallard_init(&d, &p) == MALLARD_ERR_ARGUMENT, "init: platform without functions");
    check(mallard_reset(&d) == MALLARD_ERR_ARGUMENT, "reset: unusable device");
    check(mallard_wait_lock(nullptr) == MALLARD_ERR_ARGUMENT, "wait_lock: null device");

    Fake f;
    f.on_write = well_behaved;
    mallard_platform fp = f.platform();
    check(mallard_init(&d, &fp) == MALLARD_OK, "init: usable platform");
    check(mallard_set_ratio(&d, 300) == MALLARD_ERR_ARGUMENT, "set_ratio: value wider than the register");
    check(mallard_change_ratio(&d, 9) == MALLARD_ERR_ARGUMENT, "change_ratio: below the range");
    d.timeouts.poll_us = 0;
    check(mallard_wait_lock(&d) == MALLARD_ERR_ARGUMENT, "wait_lock: zero poll interval");
}

void test_happy_path() {
    Fake f;
    f.on_write = well_behaved;
    lock_after(f, 12);
    mallard_platform p = f.platform();
    mallard_device d;
    mallard_init(&d, &p);
    mallard_error e = mallard_bringup(&d, 15);
    check(e == MALLARD_OK, std::string("bring-up on a well-behaved register file: ") + mallard_error_name(e));
    check(f.regs[MALLARD_REG_RATIO] == 15, "bring-up: ratio 15 written");
    check(f.elapsed_us >= 12 && f.elapsed_us <= 14, "bring-up: lock seen within a poll of 12 us, took " + std::to_string(f.elapsed_us));
}

void test_timeouts() {
    mallard_device d;

    // never reaches OFF
    {
        Fake f;
        f.regs[MALLARD_REG_STATE] = MALLARD_STATE_LOCKED;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_reset(&d) == MALLARD_ERR_OFF_TIMEOUT, "reset: stuck state gives OFF_TIMEOUT");
        check(f.elapsed_us == MALLARD_DEFAULT_OFF_US, "reset: waited exactly the OFF time-out");
    }
    // stays OFF after enable
    {
        Fake f;
        f.on_write = [](Fake& g, uint8_t a, uint8_t v) { g.regs[a] = v; return 0; };
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_reset(&d) == MALLARD_ERR_START_TIMEOUT, "reset: no start gives START_TIMEOUT");
    }
    // start with enable off shows no search
    {
        Fake f;
        f.on_write = well_behaved;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_start(&d) == MALLARD_ERR_START_TIMEOUT, "start while disabled gives START_TIMEOUT");
    }
    // start while locked must not return before the search shows
    {
        Fake f;
        f.on_write = well_behaved;
        f.regs[MALLARD_REG_STATE] = MALLARD_STATE_LOCKED;
        f.regs[MALLARD_REG_STATUS] = MALLARD_STATUS_LOCKED;
        f.on_time = [](Fake& g) {
            if (g.elapsed_us == 2) g.regs[MALLARD_REG_STATE] = MALLARD_STATE_PRESET;
        };
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        d.ctrl = MALLARD_CTRL_ENABLE;
        f.on_write = [](Fake& g, uint8_t a, uint8_t v) { g.regs[a] = v & 0x0d; return 0; };
        check(mallard_start(&d) == MALLARD_OK && f.elapsed_us == 2, "start returns once PRESET is read");
    }
    // never locks
    {
        Fake f;
        f.on_write = well_behaved;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_bringup(&d, 20) == MALLARD_ERR_LOCK_TIMEOUT, "wait_lock: no lock gives LOCK_TIMEOUT");
        check(f.elapsed_us == MALLARD_DEFAULT_LOCK_US, "wait_lock: waited exactly the lock time-out, took " + std::to_string(f.elapsed_us));
    }
    // calibration failure ends the wait at once
    {
        Fake f;
        f.on_write = well_behaved;
        f.regs[MALLARD_REG_STATUS] = MALLARD_STATUS_CAL_FAIL;
        f.regs[MALLARD_REG_STATE] = MALLARD_STATE_CAL_FAIL;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_wait_lock(&d) == MALLARD_ERR_CAL_FAIL, "wait_lock: CAL_FAIL");
        check(f.elapsed_us == 0, "wait_lock: CAL_FAIL without waiting");
    }
    // pending ratio never taken
    {
        Fake f;
        f.on_write = [](Fake& g, uint8_t a, uint8_t v) {
            if (a == MALLARD_REG_RATIO) g.regs[MALLARD_REG_STATUS] |= MALLARD_STATUS_RATIO_PENDING;
            else g.regs[a] = v;
            return 0;
        };
        f.regs[MALLARD_REG_RATIO] = 15;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_change_ratio(&d, 16) == MALLARD_ERR_RATIO_TIMEOUT, "change_ratio: pending forever gives RATIO_TIMEOUT");
    }
    // ratio taken but the old lock never goes: the stale bit must not count
    {
        Fake f;
        f.on_write = well_behaved;
        f.regs[MALLARD_REG_STATE] = MALLARD_STATE_LOCKED;
        f.regs[MALLARD_REG_STATUS] = MALLARD_STATUS_LOCKED;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_change_ratio(&d, 16) == MALLARD_ERR_LOCK_TIMEOUT, "change_ratio: a lock never left gives LOCK_TIMEOUT");
    }
    // loss of reference never flagged, never clears, no relock
    {
        Fake f;
        f.on_write = well_behaved;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_wait_reference_loss(&d) == MALLARD_ERR_LOR_TIMEOUT, "wait_reference_loss: LOR_TIMEOUT");
        f.regs[MALLARD_REG_STATUS2] = MALLARD_STATUS2_LOR;
        check(mallard_recover_reference(&d) == MALLARD_ERR_REF_TIMEOUT, "recover: live flag stuck gives REF_TIMEOUT");
        f.regs[MALLARD_REG_STATUS2] = 0;
        check(mallard_recover_reference(&d) == MALLARD_ERR_RELOCK_TIMEOUT, "recover: no lock gives RELOCK_TIMEOUT");
    }
    // sticky flags that do not clear
    {
        Fake f;
        f.on_write = [](Fake&, uint8_t, uint8_t) { return 0; };
        f.regs[MALLARD_REG_STATUS] = MALLARD_STATUS_LOR;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_clear_flags(&d) == MALLARD_ERR_CLEAR, "clear: flags stuck give CLEAR");
    }
}

void test_ratio_answers() {
    mallard_device d;
    {
        Fake f;
        f.on_write = well_behaved;
        f.regs[MALLARD_REG_RATIO] = 20;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_set_ratio(&d, 21) == MALLARD_ERR_RATIO_INVALID, "set_ratio 21: refused by the IP");
        check(mallard_set_ratio(&d, 9) == MALLARD_ERR_RATIO_INVALID, "set_ratio 9: refused, ratio_err already set");
        check(f.regs[MALLARD_REG_STATUS] & MALLARD_STATUS_RATIO_ERR, "set_ratio: ratio_err left for the caller");
        check(mallard_set_ratio(&d, 10) == MALLARD_OK, "set_ratio 10 with ratio_err still set");
        check(mallard_set_ratio(&d, 20) == MALLARD_OK, "set_ratio 20");
    }
    // an IP that takes anything
    {
        Fake f;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_set_ratio(&d, 21) == MALLARD_ERR_RATIO_IGNORED, "set_ratio 21 accepted: RATIO_IGNORED");
    }
    // an IP that flags ratio_err but changes the ratio anyway
    {
        Fake f;
        f.on_write = [](Fake& g, uint8_t a, uint8_t v) {
            if (a == MALLARD_REG_RATIO) g.regs[a] = v & 0x1f, g.regs[MALLARD_REG_STATUS] |= MALLARD_STATUS_RATIO_ERR;
            return 1;
        };
        f.regs[MALLARD_REG_RATIO] = 15;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_set_ratio(&d, 9) == MALLARD_ERR_RATIO_IGNORED, "set_ratio 9 refused yet moved: RATIO_IGNORED");
    }
    // an IP that refuses a valid ratio
    {
        Fake f;
        f.on_write = [](Fake&, uint8_t, uint8_t) { return 1; };
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_set_ratio(&d, 15) == MALLARD_ERR_BUS, "set_ratio 15 refused: BUS");
    }
}

void test_tuning() {
    mallard_device d;
    mallard_tuning t{};
    {
        Fake f;
        f.regs[MALLARD_REG_BAND] = 0x25;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_read_tuning(&d, &t) == MALLARD_OK && t.range == 2 && t.band == 5, "read_tuning: 0x25 is range 2, band 5");
        f.regs[MALLARD_REG_BAND] = 0x0f;
        check(mallard_read_tuning(&d, &t) == MALLARD_OK && t.range == 0 && t.band == 15, "read_tuning: 0x0f is range 0, band 15");
        check(mallard_read_tuning(&d, nullptr) == MALLARD_ERR_ARGUMENT, "read_tuning: null result");
        check(mallard_set_manual(&d, 4, 0) == MALLARD_ERR_ARGUMENT, "set_manual: range wider than its field");
        check(mallard_set_manual(&d, 1, 16) == MALLARD_ERR_ARGUMENT, "set_manual: band wider than its field");
        check(f.writes == 0, "set_manual: nothing written for arguments that do not fit");
    }
    // manual pair written, locked and read back, then back to the search
    {
        Fake f;
        f.on_write = well_behaved;
        lock_after(f, 3);
        f.regs[MALLARD_REG_BAND] = 0x11;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        d.ctrl = MALLARD_CTRL_ENABLE;
        mallard_error e = mallard_set_manual(&d, 2, 5);
        check(e == MALLARD_OK, std::string("set_manual 2, 5: ") + mallard_error_name(e));
        check(f.regs[MALLARD_REG_BAND] == 0x25, "set_manual: BAND written 0x25");
        check(f.regs[MALLARD_REG_CTRL] & MALLARD_CTRL_MANUAL, "set_manual: CTRL.manual set");
        e = mallard_set_automatic(&d);
        check(e == MALLARD_OK, std::string("set_automatic: ") + mallard_error_name(e));
        check(!(f.regs[MALLARD_REG_CTRL] & MALLARD_CTRL_MANUAL) && (f.regs[MALLARD_REG_CTRL] & MALLARD_CTRL_ENABLE),
              "set_automatic: CTRL.manual clear, enable kept");
    }
    // range 3 refused by the IP, nothing moved
    {
        Fake f;
        f.on_write = well_behaved;
        f.regs[MALLARD_REG_BAND] = 0x11;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_set_manual(&d, 3, 5) == MALLARD_ERR_RANGE_INVALID, "set_manual 3, 5: refused by the IP");
        check(f.regs[MALLARD_REG_BAND] == 0x11 && !(f.regs[MALLARD_REG_CTRL] & MALLARD_CTRL_MANUAL),
              "set_manual 3, 5: BAND and CTRL left alone");
    }
    // an IP that takes range 3
    {
        Fake f;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_set_manual(&d, 3, 5) == MALLARD_ERR_RANGE_IGNORED, "set_manual 3, 5 accepted: RANGE_IGNORED");
    }
    // an IP that refuses range 3 yet moves the pair in use
    {
        Fake f;
        f.on_write = [](Fake& g, uint8_t a, uint8_t v) {
            if (a == MALLARD_REG_BAND) g.regs[a] = v & 0x1f;
            return 1;
        };
        f.regs[MALLARD_REG_BAND] = 0x11;
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_set_manual(&d, 3, 5) == MALLARD_ERR_RANGE_IGNORED, "set_manual 3, 5 refused yet moved: RANGE_IGNORED");
    }
    // an IP that refuses a valid pair
    {
        Fake f;
        f.on_write = [](Fake&, uint8_t, uint8_t) { return 1; };
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        check(mallard_set_manual(&d, 0, 7) == MALLARD_ERR_BUS, "set_manual 0, 7 refused: BUS");
    }
    // locked, but on another pair than the one written
    {
        Fake f;
        f.on_write = well_behaved;
        f.on_time = [](Fake& g) {
            if (g.regs[MALLARD_REG_STATE] != MALLARD_STATE_OFF && g.elapsed_us >= 3) {
                g.regs[MALLARD_REG_STATE] = MALLARD_STATE_LOCKED;
                g.regs[MALLARD_REG_STATUS] |= MALLARD_STATUS_LOCKED;
                g.regs[MALLARD_REG_BAND] = 0x14;
            }
        };
        mallard_platform p = f.platform();
        mallard_init(&d, &p);
        d.ctrl = MALLARD_CTRL_ENABLE;
        check(mallard_set_manual(&d, 1, 5) == MALLARD_ERR_TUNING_MISMATCH, "set_manual 1, 5 locked on 1, 4: TUNING_MISMATCH");
    }
}

void test_names() {
    std::set<std::string> names;
    for (int e = MALLARD_OK; e <= MALLARD_ERR_TUNING_MISMATCH; ++e)
        names.insert(mallard_error_name(static_cast<mallard_error>(e)));
    check(names.size() == MALLARD_ERR_TUNING_MISMATCH + 1, "every error code has its own name");
    check(std::strcmp(mallard_error_name(static_cast<mallard_error>(99)), "unknown error") == 0, "unknown code named");
}

}  // namespace

int main() {
    test_arguments();
    test_happy_path();
    test_timeouts();
    test_ratio_answers();
    test_tuning();
    test_names();
    std::printf("test_bringup: driver tests, %d failed\n", failed);

    // The sequence on the nominal model is reported here; the bringup row judges it at every corner.
    try {
        int misses = 0;
        for (const mallard::BringupStep& s : mallard::run_bringup(mallard::nominal())) {
            std::printf("  %-20s %-4s %s (%.1f us)%s%s\n", s.name.c_str(), s.passed ? "ok" : "MISS", s.result.c_str(), s.t_us,
                        s.detail.empty() ? "" : ": ", s.detail.c_str());
            if (!s.passed) ++misses;
        }
        std::printf("test_bringup: bring-up on nominal(), %d failed steps (reported, not gating)\n", misses);
    } catch (const std::exception& e) {
        std::printf("FAIL bring-up on nominal(): model error: %s\n", e.what());
        ++failed;
    }
    return failed == 0 ? 0 : 1;
}
