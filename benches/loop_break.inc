* every break closed but the one named by loop, which its source drives
* A closed break gets 1 pH and 1 aF. The copy of the buffer's shunt gate is
* tied to x only while the buffer's loop is measured.
foreach break follower replica buffer
  alter l$break 1e-12
  alter c$break 1e-18
  alter v$break acmag=0
end
alter l$loop 1g
alter c$loop 1
alter v$loop acmag=1
strcmp other_loop $loop "buffer"
if $other_loop = 0
  alter lcopy 1e-12
else
  alter lcopy 1g
end
