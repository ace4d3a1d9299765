"""Sweeps that only make targets run (shmoo, setup and hold, datasheet curves, model
table). Nothing here gates CI; the measurements that CI runs are in measure."""
