* tunrosc trim search in Icarus, clocked by the extracted oscillator
.include $header
.include $netlist
.include $kit

* supplies
vsupply vdd 0 $vdd
vdrive vdrv 0 $vdd

* enable driver
venable_src enable_src 0 pwl(0 0 20n 0 21n $vdd)
xenable_drv enable_src 0 0 vdrv vdrv enable sky130_fd_sc_hd__buf_1

* trim search
* The Icarus shim maps ports by position, so the wrapper has one input vector
* and one output vector.
aclock [clk] [osc_clk] clock_adc
.model clock_adc adc_bridge(in_low=$half in_high=$half)
asearch [osc_clk] [logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_done logic_failed logic_busy] search
.model search d_cosim simulation="ivlng" sim_args=["$program"]
astatus [logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_done logic_failed logic_busy]
+ [search4 search3 search2 search1 search0 done failed busy] status_dac
.model status_dac dac_bridge(out_low=0 out_high=$vdd)

* trim drivers
* Until select rises the buffers follow the search. Then the level sources hold
* the pins, and alter steps them, so each buffer input follows through 1 kohm
* and 1 pF.
vselect select 0 dc 0
vlevel4 level4 0 dc 0
vlevel3 level3 0 dc 0
vlevel2 level2 0 dc 0
vlevel1 level1 0 dc 0
vlevel0 level0 0 dc 0
bcode4 code4_src 0 v=v(search4)+v(select)*(v(level4)-v(search4))
bcode3 code3_src 0 v=v(search3)+v(select)*(v(level3)-v(search3))
bcode2 code2_src 0 v=v(search2)+v(select)*(v(level2)-v(search2))
bcode1 code1_src 0 v=v(search1)+v(select)*(v(level1)-v(search1))
bcode0 code0_src 0 v=v(search0)+v(select)*(v(level0)-v(search0))
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k
ccode4 code4 0 1p
ccode3 code3 0 1p
ccode2 code2 0 1p
ccode1 code1 0 1p
ccode0 code0 0 1p
xtrim4_drv code4 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_1
xtrim3_drv code3 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_1
xtrim2_drv code2 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_1
xtrim1_drv code1 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_1
xtrim0_drv code0 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_1

* oscillator
xdut vdd 0 enable trim4 trim3 trim2 trim1 trim0 clk tunrosc

* toggle flip-flop load and clock wire
xload clk q_n 0 0 vdd vdd q q_n sky130_fd_sc_hd__dfxbp_1
cclk_wire clk 0 10f

.save v(clk) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(failed) v(busy)
+ v(search4) v(search3) v(search2) v(search1) v(search0)

.control
* The bench fills in this deck with Python's string.Template, so each doubled
* dollar sign reaches ngspice as a single one. Echo gives six digits, so the
* times go out through print, with 15.
set numdgt=15
let supply = $vdd
let half = supply / 2
let hold = $hold

* search, until done rises or the limit
* The d_cosim instance cannot be set up twice in one process, so the search
* and the holds are one transient, paused and resumed.
stop when v(done) > $$&half
stop when time > $search_limit
tran $step $stop 0 $max_step
let now = time[length(time) - 1]
let wait = now + $after
delete all
stop when time > $$&wait
resume
let now = time[length(time) - 1]
let cosim_search_end = now
print cosim_search_end

* stored code, read where the search leaves it
let last = length(time) - 1
let code = 0
let level = v(search4)
let code = 2 * code + (level[last] gt half)
let level = v(search3)
let code = 2 * code + (level[last] gt half)
let level = v(search2)
let code = 2 * code + (level[last] gt half)
let level = v(search1)
let code = 2 * code + (level[last] gt half)
let level = v(search0)
let code = 2 * code + (level[last] gt half)

* holds of the stored code and its neighbours
compose offsets values 0 (-1) 1
let index = 0
while index < 3
  let next = code + offsets[index]
  if next >= 0
    if next < 32
      let level = (floor(next / 16) % 2) * supply
      alter vlevel4 dc=$$&level
      let level = (floor(next / 8) % 2) * supply
      alter vlevel3 dc=$$&level
      let level = (floor(next / 4) % 2) * supply
      alter vlevel2 dc=$$&level
      let level = (floor(next / 2) % 2) * supply
      alter vlevel1 dc=$$&level
      let level = (next % 2) * supply
      alter vlevel0 dc=$$&level
      alter vselect dc=1
      let begin = now
      let limit = now + hold
      delete all
      stop when time > $$&limit
      resume
      let now = time[length(time) - 1]
      let cosim_hold_code = next
      let cosim_hold_begin = begin
      let cosim_hold_end = now
      print cosim_hold_code cosim_hold_begin cosim_hold_end
    end
  end
  let index = index + 1
end

wrdata $output v(clk) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(failed) v(busy)
.endc
.end
