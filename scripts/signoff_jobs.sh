#!/bin/sh
# One whole-macro ngspice run on the extracted slice holds about 6 GB, so parallel sign-off runs
# are limited by memory.
awk -v cores="$(nproc)" '/MemAvailable/ { n = int($2 / 6500000); if (n > cores) n = cores; if (n < 1) n = 1; print n }' /proc/meminfo
