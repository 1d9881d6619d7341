Both cases here were made by hand, and each says so in its first line.

- receiver.json holds model parameters of a drawn pulse with noise and jitter, and the tap codes to hold.
- ss_counts.txt holds the counts of the slow-corner scan as the scan bench printed them in the CI run of 8fb52d5.
