# test sheet

{{figures}}
