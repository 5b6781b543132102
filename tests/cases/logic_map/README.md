`map.txt` is the output of the bring-up testbench on the parameter folder that the logic bench writes for its run `map`, with the map at 8 delay and 8 ladder codes a step instead of the bench's 4, and without Verilator's closing lines:

```
build/sim/bringup/bringup_tb +params=build/logic/map/params +map_delay_step=8 +map_threshold_step=8 \
  +map_limit_words=153600 | grep -v '^- '
```
