* trim code shift

* Preset no extra code
let shift_extra = -1
let shift_valid = 0

* Take the pair only as single numbers, the code inside the DAC
if length(shift_code) = 1
  if length(shift_d0) = 1
    if length(shift_d0_next) = 1
      if length(shift_target) = 1
        if shift_code >= 0
          if shift_code <= 30
            let shift_valid = 1
          end
        end
      end
    end
  end
end

* Step one code down when the pair lies below the target, or one up when it lies at or above it
* A d0 that failed or is out of range moves nothing.
if shift_valid = 1
  if shift_d0 > 0
    if shift_d0 < 1e-6
      if shift_d0 < shift_target
        if shift_code > 0
          let shift_extra = shift_code - 1
        end
      end
    end
  end
  if shift_d0_next > 0
    if shift_d0_next < 1e-6
      if shift_d0_next >= shift_target
        if shift_code < 30
          let shift_extra = shift_code + 2
        end
      end
    end
  end
end
