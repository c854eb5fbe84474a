# Least of the numbers given; fails on no number or on anything that is not a plain decimal.
least() {
  local value best=""
  [[ $# -gt 0 ]] || return 1
  for value in "$@"; do
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || return 1
    if [[ -z $best ]] || awk -v a="$value" -v b="$best" 'BEGIN { exit !(a < b) }'; then
      best=$value
    fi
  done
  echo "$best"
}
