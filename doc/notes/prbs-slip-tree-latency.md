# prbs: pipelined slip tree moved every scan point

The first cut of the pipelined slip search counted a search word in `results` only when stage D folded it in. The end of the search waits for every result, so each scan point dwelled one word later, and every later dwell counted a different stretch of the stream. The logic bench's cases still passed, but its figures moved in all 15 runs. In the run `user`, the upper and lower widths of code 2 fell from 0.8906 and 0.8906 UI to 0.8594 and 0.8750 UI, and the bring-up from 85.018 to 84.552 us (`signoff sim signoff/julswingslice.toml logic --corner tt`, 2026-12-21, model, with the checker and receive changes alone).

A search word is now counted as it enters stage C, as the search in one cycle counted it. The last word then reaches stage D on the edge where the search ends, so the end of the search reads the folded key, slip and word delay rather than the registers. The first counted word of the dwell reaches stage B two cycles later, when `best_slip` already holds the final slip. With this change and the receive FIFO's enable, the same bench printed the same report as the RTL of commit 39abce0 in all 15 runs, line for line.
