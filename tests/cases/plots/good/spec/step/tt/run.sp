test deck
foreach case 1 2
  if $case = 1
    alterparam before = 1m
    alterparam after = 100m
  end
  if $case = 2
    alterparam before = 100m
    alterparam after = 1m
  end
end
