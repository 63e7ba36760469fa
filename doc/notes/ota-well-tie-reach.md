# OTA layout: top sources beyond the well tie's reach

## Symptom

The kit's DRC deck reported 40 errors of LU.a: P+ diffusion inside the n-well more than 20 um from an n-well tie, all in the upper part of the top-source row.

## Cause

Each PMOS row had one well tie below it. The top sources' fingers are 24 um long, so the upper end of every finger lay about 23 um from the tie.

## Fix

A second well tie runs above the top sources' gate line, inside the same well, and joins the vdd rails at both ends. The farthest P+ diffusion, at the middle of a finger, then lies about 13 um from a tie. The n-well grows by 0.3 um at its top to enclose the tie.
