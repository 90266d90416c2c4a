* capacitance ledger of a node from a single-frequency AC run
* $cap_jobs lists pairs of words, PLOT NAME. In the AC plot PLOT, cap_v is the node's voltage and
* cap_NAME the current that part NAME draws from the node, both for a current of 1 A drawn from the node
* by the test source. Each part's capacitance, imag(cap_NAME / cap_v) / (2 pi f), is printed as NAME in
* fF. A missing vector, a run of other than one frequency or a zero node voltage prints nothing for that
* part.
.control
set cap_word = 0
foreach cap_token $cap_jobs
  if $cap_word = 0
    set cap_plot = $cap_token
    set cap_word = 1
  else
    set cap_word = 0
    setplot $cap_plot
    let cap_ok = 0
    let cap_i = 0
    let cap_i = cap_{$cap_token}
    if length(cap_i) eq 1 and length(frequency) eq 1 and length(cap_v) eq 1
      if mag(cap_v) > 0 and mag(cap_i) > 0
        let cap_ok = 1
      end
    end
    if cap_ok
      let cap_ff = imag(cap_i / cap_v) / (2 * pi * real(frequency)) * 1e15
      echo "$cap_token = $&cap_ff"
    end
  end
end
.endc
