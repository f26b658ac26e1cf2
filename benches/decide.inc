* the deck sets settled, figure, coarse and fine (expressions of the two steps), allowed and
* failing, and decide_quiet where it prints the figure itself; it reads decided

* a step that never settled, or two steps that disagree, print the failing values so that the row fails
let decide_coarse = $coarse
let decide_fine = $fine
set decided = 0
if $settled = 1
  let decide_gap = abs(decide_fine - decide_coarse)
  if decide_gap > $allowed
    echo "undecided: $figure $&decide_coarse vs $&decide_fine"
  else
    set decided = 1
  end
end
if $?decide_quiet = 0
  if $decided = 1
    echo "$figure = $&decide_fine"
  else
    foreach value $failing
      echo "$figure = $value"
    end
  end
end
