// The bring-up driver's platform interface bound to the loop model.
#include "model_platform.hpp"

namespace mallard {

ModelPlatform::ModelPlatform(Model& model) : model_(model) {
    platform_.context = this;
    platform_.read = &ModelPlatform::read;
    platform_.write = &ModelPlatform::write;
    platform_.delay_us = &ModelPlatform::delay_us;
}

void ModelPlatform::check() {
    if (error_) {
        std::exception_ptr e = error_;
        error_ = nullptr;
        std::rethrow_exception(e);
    }
}

// After a model error every transfer is refused and reads 0, so the driver ends its wait quickly.
uint8_t ModelPlatform::read(void* context, uint8_t address) {
    auto* self = static_cast<ModelPlatform*>(context);
    if (self->error_) return 0;
    try {
        return static_cast<uint8_t>(self->model_.read(address));
    } catch (...) {
        self->error_ = std::current_exception();
        return 0;
    }
}

int ModelPlatform::write(void* context, uint8_t address, uint8_t value) {
    auto* self = static_cast<ModelPlatform*>(context);
    if (self->error_) return 1;
    try {
        return self->model_.write(address, value) ? 0 : 1;
    } catch (...) {
        self->error_ = std::current_exception();
        return 1;
    }
}

void ModelPlatform::delay_us(void* context, uint32_t microseconds) {
    auto* self = static_cast<ModelPlatform*>(context);
    if (self->error_) return;
    try {
        self->model_.run_for(microseconds * 1e-6);
    } catch (...) {
        self->error_ = std::current_exception();
    }
}

}  // namespace mallard
