# Flow: receive side setup at the slow corner

After global routing the first configuration (before the cell padding) missed setup by 10.06 ps at the slow corner on 50 endpoints, the FIFO memory (`fifo.memory[4][11]`) and the receive words of `rx_gearbox` (`receive.word_lower[9]`) among them. The SDC timed the word into the FIFO in one `ck2_i` period, while `rx_gearbox` loads a word at count 3 and the FIFO writes it with its enable two periods later, at count 1. The SDC now states that path as a multicycle of 2 for setup and 1 for hold.

After routing with the present configuration, setup still misses by 13.41 ps at the slow corner on 56 endpoints (-330.24 ps in all), all of them in `ck2_i` (`make flow`, 2026-12-21, endpoints listed by a scratch timing run on the final layout with the flow's own SDC and extraction).

- 16 receive word bits, from -13.41 ps (`receive.slip_used[1]` to `receive.word_lower[0]`) to -0.13 ps. The slip selection stays in one period, because a group taken on the previous edge goes straight into the word. The path is 98 ps from the clock to the output of the flop (`DFFASRHQNx1`, the kit's only flop with an asynchronous reset), 95 ps in two buffers that the flow added on the slip's fanout in placement, and eight gates of selection in 304 ps. The flow's repair left it at -12.64 ps on 25 endpoints after the clock tree, and at -23.12 ps on 106 endpoints with the global route's parasitics.
- 40 FIFO memory bits, from -12.52 ps (`fifo.read_gray_sync[0]` to `fifo.memory[6][30]`) to -0.76 ps. The synchronised read pointer goes through the full flag into the write enable of every memory word in one period.

Both are RTL paths that run at the 2 GHz rate. The write side of the FIFO moves only with its enable, one `ck2_i` period in four, so its paths into the memory could be stated as a multicycle of 4 for setup and 3 for hold, and a registered one-hot copy of the slip, one for each half of the word, could take the fanout buffers and part of the selection off the word path. Neither was run.

## Repairs

We made three routed runs of `make flow` on 2026-12-21, each the whole flow with the settings of `flow/config.mk`.

| Run | Change | Setup, slow | Hold, worst | Route violations |
|---|---|---|---|---|
| b23d635 | none (the run above) | -13.41 ps, 56 endpoints | 22.71 ps | 0 |
| a62595a | the slip held one-hot in `rx_gearbox`, so each word bit is an AND-OR of 16; the FIFO's full flag a register loaded with the pointers' next values | 1.74 ps | 20.36 ps | 0 |
| ffd95d1 | the one-hot slip kept; the full flag back to a compare of the synchronised pointers, and the FIFO's write side stated as a multicycle of 4 for setup and 3 for hold | 18.19 ps | 25.94 ps | 0 |

The one-hot slip took the receive word bits off the list in the second run, but its registered full flag moved the miss onto the flag's own input (-15.86 ps after global routing), and detailed routing then closed it by 1.74 ps. That flag also read the first stage of the read pointer's synchroniser, which should feed no logic. The third run keeps the synchroniser as it was and times every write-side register, the memory included, over the four `ck2_i` periods in which they cannot change, which an assertion in `rx_fifo` watches. The third run is the one that the project keeps.
