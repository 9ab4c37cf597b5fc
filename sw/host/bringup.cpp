// The C bring-up sequence run against the loop model.
#include "bringup.hpp"

#include "mallard.h"
#include "model_platform.hpp"

#include <cstdio>
#include <functional>

namespace mallard {

namespace {

// The reference is away for this long in the lost-reference step.
const double kReferenceGap = 3e-6;

}  // namespace

std::vector<BringupStep> run_bringup(const Params& params) {
    Model model(params);
    model.reset();
    ModelPlatform host(model);
    mallard_device device;
    std::vector<BringupStep> steps;
    mallard_tuning tuning{};
    std::string detail;

    auto step = [&](const std::string& name, mallard_error expected, const std::function<mallard_error()>& body) {
        detail.clear();
        mallard_error got = body();
        host.check();
        BringupStep s;
        s.name = name;
        s.detail = detail;
        s.passed = got == expected;
        s.result = mallard_error_name(got);
        s.t_us = model.now() * 1e6;
        steps.push_back(s);
    };

    step("init", MALLARD_OK, [&] { return mallard_init(&device, host.platform()); });
    step("reset", MALLARD_OK, [&] { return mallard_reset(&device); });
    step("ratio_21_refused", MALLARD_ERR_RATIO_INVALID, [&] { return mallard_set_ratio(&device, 21); });
    step("clear_ratio_err", MALLARD_OK, [&] { return mallard_clear_flags(&device); });
    step("ratio_15", MALLARD_OK, [&] { return mallard_set_ratio(&device, 15); });
    step("start", MALLARD_OK, [&] { return mallard_start(&device); });
    step("lock_15", MALLARD_OK, [&] {
        mallard_error e = mallard_wait_lock(&device);
        if (e == MALLARD_OK && (model.read(MALLARD_REG_RATIO) & 0x1f) != 15) e = MALLARD_ERR_RATIO_MISMATCH;
        return e;
    });
    step("tuning_read", MALLARD_OK, [&] {
        mallard_error e = mallard_read_tuning(&device, &tuning);
        char text[40];
        std::snprintf(text, sizeof text, "range %u, band %u", unsigned(tuning.range), unsigned(tuning.band));
        detail = text;
        return e;
    });
    step("manual_same_pair", MALLARD_OK, [&] { return mallard_set_manual(&device, tuning.range, tuning.band); });
    step("range_3_refused", MALLARD_ERR_RANGE_INVALID, [&] { return mallard_set_manual(&device, 3, tuning.band); });
    step("automatic_lock", MALLARD_OK, [&] { return mallard_set_automatic(&device); });
    step("ratio_16_lock", MALLARD_OK, [&] { return mallard_change_ratio(&device, 16); });
    step("ratio_15_lock", MALLARD_OK, [&] { return mallard_change_ratio(&device, 15); });
    step("reference_lost", MALLARD_OK, [&] {
        mallard_error e = mallard_clear_flags(&device);
        if (e != MALLARD_OK) return e;
        model.stop_reference();
        return mallard_wait_reference_loss(&device);
    });
    step("reference_recovered", MALLARD_OK, [&] {
        double away = model.first_missing_edge() + kReferenceGap - model.now();
        if (away > 0) model.run_for(away);
        model.restart_reference();
        return mallard_recover_reference(&device);
    });
    return steps;
}

int bringup_failures(const Params& params) {
    int failures = 0;
    for (const BringupStep& s : run_bringup(params))
        if (!s.passed) ++failures;
    return failures;
}

}  // namespace mallard
