* run at ff_cold, 1.98 V, -40 C
