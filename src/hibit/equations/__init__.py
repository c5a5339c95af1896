"""Design equations of the op-amp: device tables, stages, compensation, noise, settling and the modulator's budget."""
