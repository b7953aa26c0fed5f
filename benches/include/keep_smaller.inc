* Keep the smaller figure
* Takes smaller_first and smaller_second and leaves the smaller in smaller.
let smaller = smaller_first
if smaller_second < smaller_first
  let smaller = smaller_second
end
