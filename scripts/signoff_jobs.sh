#!/bin/sh
# One whole-line ngspice run on the extracted slice holds about 4.5 GB (peak 4.52 GB in the
# sign-off), so parallel sign-off runs are limited by memory, 5 GB each.
awk -v cores="$(nproc)" '/MemAvailable/ { n = int($2 / 5000000); if (n > cores) n = cores; if (n < 1) n = 1; print n }' /proc/meminfo
