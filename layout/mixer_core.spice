.include ../circuits/mixer_core.spice
.include ../circuits/lo_driver.spice
.include ../circuits/shm_core.spice
.include ../circuits/if_load.spice
