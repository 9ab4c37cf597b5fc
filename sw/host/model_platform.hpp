// The bring-up driver's platform interface bound to the loop model.
#pragma once

#include "mallard.h"
#include "model.hpp"

#include <exception>

namespace mallard {

// Register transfers go through Model::write and read; a delay runs the model for that long.
// An exception inside the model is kept (the driver is C and can't pass it on) and rethrown by check().
class ModelPlatform {
public:
    explicit ModelPlatform(Model& model);
    const mallard_platform* platform() const { return &platform_; }
    Model& model() { return model_; }
    void check();

private:
    static uint8_t read(void* context, uint8_t address);
    static int write(void* context, uint8_t address, uint8_t value);
    static void delay_us(void* context, uint32_t microseconds);

    Model& model_;
    mallard_platform platform_;
    std::exception_ptr error_;
};

}  // namespace mallard
