# Bias: layout folder in the make rule

## Symptom

The first `make bias-layout` wrote bias_core.gds into the root of the project and then failed, because the rule tested for /bias_core.gds.

## Cause

mk/bias.mk named its targets with LAYOUT_DIR, which mk/layout.mk sets. The Makefile includes mk/*.mk in name order, so mk/bias.mk is read first, and targets are expanded when they are read.

## Fix

mk/bias.mk names its own folder (build/layout) in BIAS_LAYOUT_DIR.
